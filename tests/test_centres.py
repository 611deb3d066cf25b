import pytest

from isochron.centres import CentreError, centres, enable_tables, markdown

PS = 1e-12


def test_centres_are_the_arithmetic_middle_of_every_cell():
    found = centres([1.0, 3.0, 7.0], [10.0, 20.0])
    assert found == [(0, 0, 2.0, 15.0), (1, 0, 5.0, 15.0)]


def test_enable_tables_read_back_in_seconds_and_farads():
    tables = enable_tables("lib/reference/tt_1p20V_25C.lib")
    assert set(tables) == {("TE_B", "Z", "rise"), ("TE_B", "Z", "fall")}
    slews, loads, delays, transitions = tables[("TE_B", "Z", "rise")]
    assert slews[-1] == pytest.approx(2.5074e-9, rel=1e-9, abs=0)
    # Z's own capacitance stands on top of the 1 fF first external capacitor.
    assert 1e-15 < loads[0] < 10e-15
    assert delays.shape == transitions.shape == (len(slews), len(loads))


def test_library_without_the_cell_fails(tmp_path):
    plain = tmp_path / "plain.lib"
    plain.write_text("library (plain) {\n}\n")
    with pytest.raises(CentreError, match="no cell sg13g2_ebufn_2"):
        enable_tables(plain)


def test_missing_library_fails(tmp_path):
    with pytest.raises(CentreError, match="cannot be read"):
        enable_tables(tmp_path / "missing.lib")


def _row(corner, ratio):
    return {"corner": corner, "table": "sg13g2_ebufn_2/TE_B->Z/three_state_enable/cell_rise", "row": 0, "column": 0,
            "slew": 2e-9, "load": 10e-15, "table_value": 10 * PS, "direct": 10 * PS * (1 + ratio / 10), "ratio": ratio}


@pytest.mark.parametrize("ratios", [(0.4, 1.3), (1.3, 0.4)])
def test_report_gives_each_corner_its_worst_and_lists_every_miss(ratios):
    text = markdown([_row("tt_1p20V_25C", ratio) for ratio in ratios], "a test", "abc")
    assert "| tt_1p20V_25C | 2 |" in text and "| 1.30 | 1 |" in text
    assert "## Past the bound" in text and text.count("| tt_1p20V_25C | sg13g2_ebufn_2") == 1


def test_report_says_when_every_centre_is_within():
    assert "Every centre is within the bound." in markdown([_row("ff_1p26V_m40C", 0.99)], "a test", "abc")
