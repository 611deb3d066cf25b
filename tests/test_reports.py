"""The corner report's worst unseen point, and the commit that reports name."""

import subprocess

import pytest

from isochron.corner_report import constraint_section, unseen_section
from isochron.reports import commit


def check(table, ratio, left_out=False):
    return {"table": table, "class": "when, one sense", "state": "B", "ratio": ratio, "error_pct": 5 * ratio,
            "slew": 1e-10, "load": 1e-14, "table_value": 1e-10, "direct": 1e-10, "left_out": left_out}


def summary(cells):
    return {"cells": [{"name": name, "written": written, "checks": checks} for name, written, checks in cells]}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_unseen_point_is_the_greatest_ratio_of_the_written_tables_in_either_order(order):
    cells = [("sg13g2_inv_1", True, [check("sg13g2_inv_1/A->Y/cell_rise", 0.40)]),
             ("sg13g2_nand2b_1", True, [check("sg13g2_nand2b_1/B->Y/cell_fall", 0.70), check("sg13g2_nand2b_1/B->Y/rise_transition", 0.20)])][::order]
    text = "\n".join(unseen_section(summary(cells)))
    assert "The worst unseen point of the written library is sg13g2_nand2b_1/B->Y/cell_fall at +3.50 %, 0.70 of " \
           "the bound." in text


def test_worst_unseen_point_leaves_out_groups_and_cells_that_are_not_written():
    cells = [("sg13g2_inv_1", True, [check("sg13g2_inv_1/A->Y/cell_rise", 0.40), check("sg13g2_inv_1/A->Y/default", 1.50, left_out=True)]),
             ("sg13g2_xnor2_1", False, [check("sg13g2_xnor2_1/A->Y/cell_fall", 1.20)])]
    text = "\n".join(unseen_section(summary(cells)))
    assert "The worst unseen point of the written library is sg13g2_inv_1/A->Y/cell_rise at +2.00 %, 0.40 of " \
           "the bound." in text


# commit label

def _git(folder, *arguments):
    subprocess.run(["git", "-c", "user.name=isochron", "-c", "user.email=isochron@localhost", *arguments],
                   cwd=folder, check=True, capture_output=True)


def test_the_commit_label_marks_a_changed_source_and_not_a_changed_report(tmp_path, monkeypatch):
    (tmp_path / "reports").mkdir()
    (tmp_path / "source.py").write_text("first\n")
    (tmp_path / "reports" / "corner.md").write_text("first\n")
    _git(tmp_path, "init", "-q")
    _git(tmp_path, "add", ".")
    _git(tmp_path, "commit", "-q", "-m", "first")
    monkeypatch.chdir(tmp_path)
    head = commit()
    assert len(head) >= 7 and " " not in head

    (tmp_path / "reports" / "corner.md").write_text("second\n")
    assert commit() == head
    (tmp_path / "source.py").write_text("second\n")
    assert commit() == f"{head} with local changes"


def test_the_commit_label_outside_a_repository(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    assert commit() == "no git commit"


def centre(pin_slew, ratio):
    return {"pin_slew": pin_slew, "related_slew": 200e-12, "table_value": 50e-12, "direct": 48e-12, "error": 2e-12,
            "ratio": ratio}


@pytest.mark.parametrize("order", [1, -1])
def test_each_constraint_table_names_its_worst_centre_in_either_order(order):
    table = {"timing_type": "setup_rising", "edge": "rise", "pin_slews": [20e-12, 2500e-12],
             "related_slews": [20e-12, 2500e-12], "values": [[1e-11, 2e-11], [3e-11, 4e-11]],
             "unseen": [centre(100e-12, 0.3), centre(700e-12, 0.9)][::order]}
    flop = {"name": "toy", "constraints": [table], "groups": [
        {"class": "constraint", "kind": "setup_rising", "written": True}]}
    text = "\n".join(constraint_section({"cells": [flop]}))
    assert "### toy setup_rising rise_constraint (written)" in text
    assert "The centre of each of the 2 grid cells was searched directly. The worst lies at 700.0 ps on D" in text
    assert "(+2.00 ps, 0.90 of the bound)" in text
