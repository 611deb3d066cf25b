from pathlib import Path

from isochron.reports import pending_rows


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_project_list_has_no_gate_and_every_reason():
    rows, problems = pending_rows(Path("signoff/pending"))

    assert problems == []
    assert any(key == "isochron:cell:sg13g2_ebufn_2" for key, _ in rows)


def test_reference_gate_is_refused(tmp_path):
    _, problems = pending_rows(write(tmp_path, "sg13g2:reference:tt_1p20V_25C/plain  median over the limit today\n"))

    assert len(problems) == 1 and "accuracy gate" in problems[0]


def test_delay_item_is_refused(tmp_path):
    _, problems = pending_rows(write(tmp_path, "sg13g2:arcs:sg13g2_inv_1/tt_1p20V_25C/delay/A-Y/rise  off by six percent\n"))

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
