import re
import shutil

import pytest

from isochron.cli import main
from isochron.histograms import (HistogramError, bin_counts, histograms, kit_errors, library_classes, median,
                                 ngspice_error, ngspice_errors, split_arc)

LIB = "tests/cases/histogram_classes.lib"
SIGNOFF = "tests/cases/histogram_signoff.json"
CORNER = "tt_1p20V_25C"


@pytest.fixture(scope="module")
def classes():
    return library_classes(LIB)


def reference_csv(folder, case, name=f"reference.{CORNER}.csv"):
    """A case CSV under the name that signoff gives the reference CSV."""
    path = folder / name
    shutil.copyfile(f"tests/cases/{case}", path)
    return path


# Classes

def test_four_classes_from_the_library(classes):
    assert {key: found[0] for key, found in classes.items()} == {
        ("sg13g2_inv_1", "A", "Y", None): "single state",
        ("sg13g2_a221oi_1", "A1", "Y", "A2&!B1&!B2&!C1"): "when, one sense",
        ("sg13g2_a221oi_1", "A1", "Y", "A2&!B1&B2&!C1"): "when, one sense",
        ("sg13g2_a221oi_1", "A1", "Y", None): "default",
        ("sg13g2_xnor2_1", "A", "Y", "B"): "when, non-unate pin",
        ("sg13g2_xnor2_1", "A", "Y", "!B"): "when, non-unate pin",
        ("sg13g2_xnor2_1", "A", "Y", None): "default",
    }


# Binning

def test_counts_and_medians_per_class(classes):
    errors = kit_errors("tests/cases/histogram_binning.csv", classes)

    # Counts per bin, then the medians of all entries, delay and transition. The values on an edge
    # (-10, -2, -0.5, 0, 2 and 10 %) must be counted in the bin above.
    expected = {
        "single state": ([1, 0, 0, 0, 0, 1, 1, 0, 0, 1, 0, 1], 0.0, -0.5, 1.5),
        "when, one sense": ([0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 0, 1], 2.0, 6.0, -2.0),
        "when, non-unate pin": ([0, 1, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0], -4.625, -4.625, None),
        "default": ([0, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 1], 3.0, 10.0, -4.0),
    }
    for name, (counts, every, delay, transition) in expected.items():
        found = errors[name]
        assert bin_counts(found["delay"] + found["transition"]) == counts, name
        assert median(found["delay"] + found["transition"]) == pytest.approx(every, rel=0, abs=1e-9), name
        assert median(found["delay"]) == pytest.approx(delay, rel=0, abs=1e-9), name
        if transition is None:
            assert found["transition"] == []
        else:
            assert median(found["transition"]) == pytest.approx(transition, rel=0, abs=1e-9), name


# ngspice error rule

@pytest.mark.parametrize("table, least, greatest, error", [
    (105.0, 100.0, 110.0, 0.0),
    (100.0, 100.0, 110.0, 0.0),
    (121.0, 100.0, 110.0, 10.0),
    (95.0, 100.0, 110.0, -5.0),
    (103.0, 100.0, 100.0, 3.0),
])
def test_ngspice_error_against_the_nearer_end(table, least, greatest, error):
    assert ngspice_error(table, least, greatest) == pytest.approx(error, rel=0, abs=1e-9)


def test_arc_checks_of_the_corner_only(classes):
    errors = ngspice_errors(SIGNOFF, CORNER, classes)
    assert errors["single state"]["delay"] == pytest.approx([3.0], rel=0, abs=1e-9)
    assert errors["single state"]["transition"] == pytest.approx([-5.0], rel=0, abs=1e-9)
    assert sum(len(values) for name in ("when, one sense", "when, non-unate pin", "default")
               for values in errors[name].values()) == 0


# Refused inputs

@pytest.mark.parametrize("path, message", [
    ("tests/cases/histogram_garbled_number.csv", r"histogram_garbled_number\.csv:3: own_ps '20\.1x' is not a number"),
    ("tests/cases/histogram_short_row.csv", r"histogram_short_row\.csv:4: 6 fields where 7"),
    ("tests/cases/histogram_wrong_header.csv", r"histogram_wrong_header\.csv:1: the header must be"),
    ("tests/cases/histogram_unknown_arc.csv", r"histogram_unknown_arc\.csv:3: .*A1-Y@A2&B1&!B2&!C1 has no timing group"),
])
def test_bad_csv_fails_naming_the_line(classes, path, message):
    with pytest.raises(HistogramError, match=message):
        kit_errors(path, classes)


def test_missing_csv_fails(classes, tmp_path):
    with pytest.raises(HistogramError, match=r"none\.csv: cannot be read"):
        kit_errors(tmp_path / "none.csv", classes)


# Report

def test_empty_classes_are_reported(tmp_path, capsys):
    out = tmp_path / "histograms.md"
    csv = reference_csv(tmp_path, "histogram_inv.csv")
    assert main(["histograms", "--corner", CORNER, "--csv", str(csv), "--signoff", SIGNOFF,
                 "--lib", LIB, "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith(f"# Table error by timing group class at {CORNER}\n")
    assert "| kit tables | 2 | +0.50 % | 1 | +2.00 % | 1 | -1.00 % |" in text
    assert "| ngspice | 2 | -1.00 % | 1 | +3.00 % | 1 | -5.00 % |" in text
    for title in ("When, one sense", "When, non-unate pin", "Default"):
        assert f"## {title}\n\nThis class has no entries.\n" in text
    assert text in capsys.readouterr().out


def test_command_failure_exits_2(tmp_path, capsys):
    out = tmp_path / "histograms.md"
    csv = reference_csv(tmp_path, "histogram_wrong_header.csv")
    assert main(["histograms", "--corner", CORNER, "--csv", str(csv), "--signoff", SIGNOFF, "--lib", LIB,
                 "--out", str(out)]) == 2
    assert capsys.readouterr().err.startswith(f"isochron histograms: {csv}:1:")
    assert not out.exists()


def test_enable_and_disable_groups_are_three_state():
    classes = library_classes("tests/cases/paths_when.lib")

    assert classes[("sg13g2_ebufn_2", "TE_B", "Z", None)] == ("three-state",
                                                             {"three_state_enable", "three_state_disable"})
    assert classes[("sg13g2_ebufn_2", "A", "Z", None)][0] == "single state"


def test_arc_names_with_a_sense_mark():
    assert split_arc("TE_B-Z~neg") == ("TE_B", "Z", None)
    assert split_arc("TE_B-Z~pos@A") == ("TE_B", "Z", "A")
    assert split_arc("TE_B-Z~up") is None
    assert split_arc("TE_B-Z~") is None


# Corner of the reference CSV

@pytest.mark.parametrize("other", ["ss_1p08V_150C", "tt_1p20V_25"])
def test_csv_of_another_corner_fails(tmp_path, other):
    csv = reference_csv(tmp_path, "histogram_inv.csv", f"reference.{other}.csv")
    with pytest.raises(HistogramError, match=re.escape(f"{csv}: holds the reference of corner {other}, "
                                                       f"but {CORNER} was asked for")):
        histograms(CORNER, csv, SIGNOFF, LIB)


@pytest.mark.parametrize("name", ["histogram_inv.csv", "reference.csv", f"reference.{CORNER}.csv.old"])
def test_csv_not_named_for_a_corner_fails(tmp_path, name):
    csv = reference_csv(tmp_path, "histogram_inv.csv", name)
    with pytest.raises(HistogramError, match=re.escape(f"{csv}: is not named reference.CORNER.csv")):
        histograms(CORNER, csv, SIGNOFF, LIB)


def test_flop_groups_are_a_class_of_their_own(tmp_path):
    flop = open("tests/cases/counter_flop.lib").read()
    base = open(LIB).read().rstrip()
    path = tmp_path / "flop.lib"
    path.write_text(base[:-1] + flop + "}\n")
    classes = library_classes(path)
    assert classes[("sg13g2_dfrbp_1", "CLK", "Q", None)] == ("flip-flop", {"rising_edge"})
    assert classes[("sg13g2_dfrbp_1", "RESET_B", "Q_N", None)] == ("flip-flop", {"preset"})
    # the setup and hold groups hold no delay table
    assert not [key for key in classes if key[0] == "sg13g2_dfrbp_1" and key[2] == "D"]


def test_constraint_entries_are_not_binned_and_another_table_fails(classes, tmp_path):
    base = open("tests/cases/histogram_binning.csv").read()
    path = tmp_path / f"reference.{CORNER}.csv"
    path.write_text(base + "sg13g2_dfrbp_1,CLK-D,setup_rising,fall_constraint,0 0,118,-14.9\n")
    assert kit_errors(path, classes) == kit_errors("tests/cases/histogram_binning.csv", classes)
    path.write_text(base + "sg13g2_inv_1,A-Y,combinational,fall_constraint,0 0,118,114.9\n")
    with pytest.raises(HistogramError, match="unknown table fall_constraint"):
        kit_errors(path, classes)
