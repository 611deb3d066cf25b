import json
import re

import pytest

from isochron.arcs.model import set_capacitance
from isochron.liberty.point import PointError, point_text
from isochron.liberty.writer import Pin
from isochron.paths.gate import PathFigure, allowance_misses, allowance_problems, pending_key
from isochron.paths.library import PathError, library_arcs
from isochron.paths.study import _bench_estimates, _label, corner_study
from isochron.ring.ring import RingError, bracket
from isochron.ring.run import bracket_problems

FF = 1e-15
LIBRARY = "lib/ss_1p08V_150C.lib"


# The written range

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_range_ends_come_from_their_own_definitions_over_two_states_in_either_order(order):
    values = {"rise": [2.6 * FF, 2.8 * FF], "fall": [2.5 * FF, 2.7 * FF]}
    bottom = {"rise": [2.2 * FF, 2.4 * FF], "fall": [2.3 * FF, 2.1 * FF]}
    top = {"rise": [3.3 * FF, 3.1 * FF], "fall": [3.0 * FF, 3.2 * FF]}
    pick = [list(order)] * 2

    def ordered(found):
        return {edge: [found[edge][index] for index in pick[0]] for edge in found}

    entry = Pin("A", "input")
    set_capacitance(entry, ordered(values), {"bottom": ordered(bottom), "top": ordered(top)})
    assert entry.rise_capacitance == pytest.approx(2.7 * FF)
    assert entry.fall_capacitance == pytest.approx(2.6 * FF)
    assert entry.rise_range == pytest.approx((2.2 * FF, 3.3 * FF))
    assert entry.fall_range == pytest.approx((2.1 * FF, 3.2 * FF))


def test_a_pin_of_one_side_state_takes_its_ends_from_that_state():
    entry = Pin("A", "input")
    set_capacitance(entry, {"rise": [2.9 * FF], "fall": [2.8 * FF]},
                    {"bottom": {"rise": [2.5 * FF], "fall": [2.4 * FF]}, "top": {"rise": [3.4 * FF], "fall": [3.2 * FF]}})
    assert entry.rise_capacitance == pytest.approx(2.9 * FF)
    assert entry.rise_range == pytest.approx((2.5 * FF, 3.4 * FF))
    assert entry.fall_capacitance == pytest.approx(2.8 * FF)
    assert entry.fall_range == pytest.approx((2.4 * FF, 3.2 * FF))


def test_without_ends_the_range_spans_the_side_states():
    entry = Pin("A", "input")
    set_capacitance(entry, {"rise": [3.0 * FF, 2.0 * FF], "fall": [2.5 * FF, 2.5 * FF]})
    assert entry.rise_range == pytest.approx((2.0 * FF, 3.0 * FF))
    assert entry.rise_capacitance == pytest.approx(2.5 * FF)


# The ring's build copy

def test_point_copy_equals_the_library_but_for_its_ranges(tmp_path):
    original = open(LIBRARY).read()
    copy = point_text(original, LIBRARY)
    before, after = original.splitlines(), copy.splitlines()
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert changed and all("_capacitance_range" in old for old, _ in changed)
    # sg13g2_inv_1 A by hand: its ranges now hold its rise and fall value alone.
    cell = original[original.index("cell (sg13g2_inv_1)"):]
    pin = cell[cell.index("pin (A)"):]
    pin = pin[:pin.index("}")]
    rise = re.search(r"rise_capacitance : ([\d.e-]+);", pin)[1]
    fall = re.search(r"fall_capacitance : ([\d.e-]+);", pin)[1]
    (tmp_path / "point.lib").write_text(copy)
    found = library_arcs(tmp_path / "point.lib")
    ranges = found.ranges[("sg13g2_inv_1", "A")]
    assert ranges["min"] == ranges["max"] == pytest.approx((float(rise) * 1e-12, float(fall) * 1e-12), rel=1e-12)
    assert library_arcs(tmp_path / "point.lib").capacitance == library_arcs(LIBRARY).capacitance


def test_point_copy_refuses_a_range_before_its_value_and_a_library_without_ranges():
    text = "library (x) {\n  cell (c) {\n    pin (A) {\n      rise_capacitance_range (0.001, 0.002);\n" \
           "      rise_capacitance : 0.0015;\n    }\n  }\n}\n"
    with pytest.raises(PointError, match="x.lib:4: rise_capacitance_range has no rise_capacitance before it"):
        point_text(text, "x.lib")
    with pytest.raises(PointError, match="holds no capacitance range"):
        point_text("library (x) {\n}\n", "x.lib")


def test_a_range_that_starts_above_its_end_fails(tmp_path):
    text = open(LIBRARY).read().replace("rise_capacitance_range (", "rise_capacitance_range (1, ", 1)
    (tmp_path / "bad.lib").write_text(text)
    with pytest.raises(PathError, match="is not two numbers|starts above its end"):
        library_arcs(tmp_path / "bad.lib")


# The allowance of each analysis

def figure(path, analysis, error, start="rise"):
    return PathFigure(path, analysis, start, 1.0 + error, 1.0)


@pytest.mark.parametrize("analysis, error, listed", [
    ("max", -0.021, True), ("max", -0.019, False), ("max", +0.05, False),
    ("min", +0.021, True), ("min", +0.019, False), ("min", -0.05, False)])
def test_a_path_just_past_the_allowance_is_listed(analysis, error, listed):
    misses = allowance_misses([figure("fanout4", analysis, error)])
    assert (("fanout4", analysis) in misses) is listed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_start_furthest_past_the_allowance_is_named_in_either_order(order):
    found = [figure("fanout4", "max", -0.03, "rise"), figure("fanout4", "max", -0.05, "fall")]
    misses = allowance_misses([found[index] for index in order])
    assert misses[("fanout4", "max")].start == "fall"


def test_pending_rows_of_the_allowance_are_checked_both_ways():
    misses = allowance_misses([figure("fanout4", "max", -0.0312)])
    key = pending_key("fanout4", "max", "tt")
    assert key == "isochron:paths:fanout4/max/tt"
    assert allowance_problems(misses, "tt", {key: "unmet: fanout4 max delay reads -3.12 % at tt"}) == []
    assert "does not stand in" in allowance_problems(misses, "tt", {})[0]
    assert "does not give the figure" in allowance_problems(misses, "tt", {key: "unmet: -3.10 %"})[0]
    # A row of a corner whose path now meets the allowance must go; another corner's row is not this run's.
    other = pending_key("fanout1", "min", "tt")
    assert "meets the 2 % allowance" in allowance_problems({}, "tt", {other: "unmet: +2.5 %"})[0]
    assert allowance_problems({}, "ff", {other: "unmet: +2.5 %"}) == []


# The ring's bracket

def test_bracket_holds_the_ngspice_period_between_min_and_max():
    assert bracket(990e-12, 1010e-12, 1000e-12)["inside"]
    assert not bracket(990e-12, 999.9e-12, 1000e-12)["inside"]
    assert not bracket(1000.1e-12, 1010e-12, 1000e-12)["inside"]
    with pytest.raises(RingError, match="min analysis reads a longer period"):
        bracket(1010e-12, 990e-12, 1000e-12)
    with pytest.raises(RingError, match="cannot be bracketed"):
        bracket(990e-12, float("nan"), 1000e-12)


def test_a_period_outside_the_bracket_stands_in_the_list_with_its_figure():
    result = {"ring": "nand2_b", "corner": "tt", "spice": {"period": 1000e-12},
              "bracket": {"pi": {"inside": False}, "spef": {"inside": True}}}
    key = "isochron:ring:bracket/nand2_b/tt"
    assert bracket_problems(result, {"isochron:ring:bracket/tt": "unmet: 1000.00 ps"})
    assert "does not stand in" in bracket_problems(result, {})[0]
    assert bracket_problems(result, {key: "unmet: ngspice 1000.00 ps lies above max analysis"}) == []
    assert "does not give the ngspice period" in bracket_problems(result, {key: "unmet: 999 ps"})[0]
    result["bracket"]["pi"]["inside"] = True
    assert "lies inside the bracket" in bracket_problems(result, {key: "unmet: 1000.00 ps"})[0]
    assert bracket_problems(result, {}) == []


# The study's own inputs

def test_a_missing_or_garbled_study_result_fails(tmp_path):
    with pytest.raises(PathError, match="holds no candidate library"):
        corner_study("tt_1p20V_25C", tmp_path)
    (tmp_path / "tt_1p20V_25C.json").write_text("{ not json")
    with pytest.raises(PathError, match="cannot be read as a characterisation summary"):
        _bench_estimates(tmp_path / "tt_1p20V_25C.json")
    (tmp_path / "tt_1p20V_25C.json").write_text(json.dumps({"cells": []}))
    with pytest.raises(PathError, match="holds no pin of any definition"):
        _bench_estimates(tmp_path / "tt_1p20V_25C.json")
    with pytest.raises(PathError, match="does not name a driver, slew and fit"):
        _label("sg13g2_inv_1_fast_delay")
