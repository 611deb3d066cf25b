from pathlib import Path

import json

import pytest

from isochron.reports import left_out_problems, pending_rows


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_project_list_has_no_gate_and_every_reason():
    rows, problems = pending_rows(Path("signoff/pending"))

    assert problems == []
    assert any(key == "isochron:step:default_points" for key, _ in rows)
    built = ("isochron:step:separable_fill", "isochron:fault:fill_sign", "isochron:step:layer_rc",
             "isochron:step:pi_spef", "isochron:fault:layer_capacitance_unit", "isochron:fault:pi_swap",
             "isochron:step:wire_load", "isochron:step:ring", "isochron:fault:ring_period")
    assert not any(key in built for key, _ in rows)
    # every corner of corners.toml is built, so none stands in the list
    assert not any(key.startswith("isochron:corner:") for key, _ in rows)


def test_reference_gate_is_refused(tmp_path):
    _, problems = pending_rows(write(tmp_path, "sg13g2:reference:tt_1p20V_25C/plain  median over the limit today\n"))

    assert len(problems) == 1 and "accuracy gate" in problems[0]


def test_delay_item_is_refused(tmp_path):
    _, problems = pending_rows(write(tmp_path, "sg13g2:arcs:sg13g2_inv_1/tt_1p20V_25C/delay/A-Y/rise  off by six percent\n"))

    assert len(problems) == 1


def test_delay_item_may_stand_only_as_a_fault_of_signoff(tmp_path):
    rows, problems = pending_rows(write(tmp_path, "sg13g2:arcs:sg13g2_ebufn_2/*/delay/*  tool: signoff loads Z with "
                                                  "the whole index\n"
                                                  "sg13g2:arcs:sg13g2_ebufn_2/*/slew/*  signoff loads Z with the "
                                                  "whole index, tool: wrong\n"))

    assert len(rows) == 2
    assert len(problems) == 1 and "/slew/" in problems[0]


def test_own_gate_key_is_refused_even_as_a_fault_of_signoff(tmp_path):
    _, problems = pending_rows(write(tmp_path, "isochron:gate:unseen  tool: a table missed by seven percent\n"))

    assert len(problems) == 1


def test_own_gate_key_is_refused(tmp_path):
    _, problems = pending_rows(write(tmp_path, "isochron:gate:unseen  a table missed by seven percent\n"))

    assert len(problems) == 1


def test_left_out_cell_may_stand(tmp_path):
    rows, problems = pending_rows(write(tmp_path, "sg13g2:liberty:sg13g2_inv_1/ss_1p08V_150C/present  left out, delay 6 % off\n"))

    assert problems == [] and len(rows) == 1


def test_short_reason_is_refused(tmp_path):
    _, problems = pending_rows(write(tmp_path, "isochron:cell:sg13g2_buf_8  later\n"))

    assert "three words" in problems[0]


def test_missing_list_fails(tmp_path):
    import pytest

    with pytest.raises(FileNotFoundError):
        pending_rows(tmp_path / "nosuch")


# Left-out groups against the list

def summary(tmp_path, name, written):
    cell = {"name": "sg13g2_xnor2_1", "groups": [
        {"pin": "A", "output": "Y", "kind": "when", "written": True},
        {"pin": "A", "output": "Y", "kind": "default", "written": written}]}
    path = tmp_path / name
    path.write_text(json.dumps({"corner": "tt_1p20V_25C", "cells": [cell]}))
    return path


ROW = "isochron:arc:sg13g2_xnor2_1/tt_1p20V_25C/A->Y/default  left out: misses its unseen points by 28 %\n"


def test_left_out_group_on_the_list_passes(tmp_path):
    rows, _ = pending_rows(write(tmp_path, ROW))
    assert left_out_problems(rows, [summary(tmp_path, "s.json", False)]) == []


def test_left_out_group_missing_from_the_list_fails(tmp_path):
    rows, _ = pending_rows(write(tmp_path, "isochron:cell:sg13g2_buf_8  not built yet today\n"))
    problems = left_out_problems(rows, [summary(tmp_path, "s.json", False)])
    assert len(problems) == 1 and "does not stand in the pending list" in problems[0]


def test_listed_group_that_was_written_fails(tmp_path):
    rows, _ = pending_rows(write(tmp_path, ROW))
    problems = left_out_problems(rows, [summary(tmp_path, "s.json", True)])
    assert len(problems) == 1 and "wrote it" in problems[0]


def test_listed_group_of_a_cell_not_run_stands(tmp_path):
    rows, _ = pending_rows(write(tmp_path, ROW.replace("tt_1p20V_25C", "ss_1p08V_150C")))
    assert left_out_problems(rows, [summary(tmp_path, "s.json", True)]) == []


def test_garbled_summary_fails(tmp_path):
    (tmp_path / "s.json").write_text('{"corner": "tt_1p20V_25C", "cells": [{"name": "x"}]}')
    rows, _ = pending_rows(write(tmp_path, ROW))
    with pytest.raises(ValueError, match="cannot be read as a characterisation summary"):
        left_out_problems(rows, [tmp_path / "s.json"])
