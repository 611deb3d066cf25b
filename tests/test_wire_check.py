import pytest

from isochron.corners import load_corners
from isochron.kit import find_kit
from isochron.liberty.header import read_header
from isochron.spice.bench import Bench
from isochron.wires.check import BOUND_FLOOR, EdgeFigure, bound, compare, pi_check
from isochron.wires.layers import corner_layers
from isochron.wires.run import problems

CORNER = "tt_1p20V_25C"


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    kit = find_kit()
    corner = load_corners("corners.toml", kit)[CORNER]
    bench = Bench(kit, tmp_path_factory.mktemp("wire"), None, "wires")
    return pi_check(bench, kit, corner, read_header(kit.typ_liberty), corner_layers(kit, corner))


def test_pi_meets_the_segments_behind_the_strong_driver(checked):
    assert checked["passed"], checked["worst"]
    assert checked["pi"]["near"] < checked["pi"]["far"]


def test_swapped_pi_is_seen_by_the_check(checked):
    assert checked["swap_seen"], checked["swap_least"]


def test_segments_meet_their_doubling_rule(checked):
    delays = {int(count): value for count, value in checked["segment_rule"]["far_delays"].items()}
    count = checked["segment_rule"]["count"]
    assert abs(delays[2 * count] - delays[count]) / delays[2 * count] < 0.005
    assert count <= checked["segments"]


def _figures(rise_delay, fall_delay):
    return {"rise": EdgeFigure(rise_delay, 50e-12), "fall": EdgeFigure(fall_delay, 50e-12)}


def test_bound_is_five_percent_or_two_picoseconds():
    assert bound(100e-12) == pytest.approx(5e-12, rel=1e-9, abs=0)
    assert bound(10e-12) == BOUND_FLOOR


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_row_of_two_unequal_misses_in_either_order(order):
    shifts = (1e-12, 3e-12)
    reference = _figures(100e-12, 100e-12)
    other = _figures(100e-12 + shifts[order[0]], 100e-12 + shifts[order[1]])
    worst, rows = compare(reference, other)
    assert worst["ratio"] == pytest.approx(3e-12 / 5e-12, rel=1e-9, abs=0)
    assert worst["edge"] == ("rise", "fall")[order.index(1)]
    assert len(rows) == 4


@pytest.mark.parametrize("shift, passed", [(5.01e-12, False), (4.99e-12, True)])
def test_pi_just_past_and_within_the_bound(shift, passed):
    worst, rows = compare(_figures(100e-12, 100e-12), _figures(100e-12 + shift, 100e-12))
    summary = {"corner": "c", "pi_check": {"passed": worst["ratio"] <= 1, "worst": worst, "swap_seen": True,
                                           "swap_least": worst},
               "wire_load": {"passed": True, "median": 0.05, "bound": 0.10}}
    assert (problems(summary) == []) == passed
