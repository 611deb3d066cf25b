import json
from pathlib import Path

import numpy as np
import pytest

from isochron.corners import load_corners
from isochron.kit import find_kit
from isochron.paths.library import EDGES
from isochron.ring import ring as ring_module
from isochron.ring.history import (LEAD, HistoryError, copies, history_figure, history_run, replay,
                                   settled_crossing, worst_history)
from isochron.ring.ring import RingError, ring_arcs, ring_path, sta_ring
from isochron.ring.rings import RingFileError, pick, read_rings
from isochron.ring.run import RESULT_KEYS, _load, stale_brackets
from isochron.wires.layers import corner_layers
from test_ring import PS, _pass

CASES = Path("tests/cases")


@pytest.fixture(scope="module")
def kit():
    return find_kit()


@pytest.fixture(scope="module")
def rings():
    return read_rings("rings.toml")


@pytest.fixture(scope="module")
def nand_path(kit, rings):
    corner = load_corners("corners.toml", kit)["tt_1p20V_25C"]
    return ring_path(ring_arcs(kit, rings["nand2_a"]), corner_layers(kit, corner), 2.8, "pi")


# The rings file

def test_committed_rings_invert_at_every_stage(kit, rings):
    assert list(rings) == ["inverting", "nand2_a", "nand2_b"]
    for ring in rings.values():
        arcs = ring_arcs(kit, ring)
        assert len(arcs) == 11
    assert [arc.pin for arc in ring_arcs(kit, rings["nand2_b"])] == ["B"] * 11
    assert ring_arcs(kit, rings["nand2_a"])[0].side == (("B", 1),)


def test_stage_that_does_not_invert_fails_with_the_ring_named(kit):
    ring = read_rings(CASES / "rings_not_inverting.toml")["stuck"]
    with pytest.raises(RingError, match=r"ring stuck, stage 4 \(sg13g2_nand2_1\): A->Y does not invert with B=0"):
        ring_arcs(kit, ring)


def test_unknown_cell_fails_with_the_ring_named(kit):
    ring = read_rings(CASES / "rings_unknown_cell.toml")["strange"]
    with pytest.raises(RingError, match=r"ring strange, stage 5 \(sg13g2_nand9_1\)"):
        ring_arcs(kit, ring)


def test_even_stage_count_fails_with_the_ring_named():
    with pytest.raises(RingFileError, match=r"rings_even\.toml: ring even: 10 stages"):
        read_rings(CASES / "rings_even.toml")


@pytest.mark.parametrize("text, said", [
    ("[[ring]]\nname = \"a\"\nstages = [\n", "not valid TOML"),
    ("[[ring]]\nname = \"a\"\nstages = [" + "{ cell = \"sg13g2_inv_1\", pin = \"A\", drive = 2 }," * 3 + "]\n",
     "key 'drive'"),
    ("[[ring]]\nname = \"a\"\nstages = [" + "{ cell = \"sg13g2_nand2_1\", pin = \"A\", tied = { B = 2 } }," * 3 + "]\n",
     "tied pin B = 2 is not 0 or 1"),
    ("[[ring]]\nname = \"a\"\nstages = [" + "{ cell = \"sg13g2_inv_1\", pin = \"A\" }," * 3 + "]\n[[ring]]\nname = \"a\"\n"
     "stages = []\n", "ring a is given twice"),
    ("rings = 3\n", "key 'rings' is not known"),
])
def test_garbled_rings_file_fails_with_the_file_named(tmp_path, text, said):
    path = tmp_path / "bad.toml"
    path.write_text(text)
    with pytest.raises(RingFileError, match=f"bad.toml.*{said}"):
        read_rings(path)


def test_missing_rings_file_fails(tmp_path):
    with pytest.raises(RingFileError, match="missing.toml: cannot be read"):
        read_rings(tmp_path / "missing.toml")


def test_ring_is_picked_by_name_and_every_ring_by_default(rings):
    assert [ring.name for ring in pick(rings, [])] == list(rings)
    assert [ring.name for ring in pick(rings, ["nand2_b"])] == ["nand2_b"]
    with pytest.raises(RingFileError, match="no ring nand3 \\(rings: inverting, nand2_a, nand2_b\\)"):
        pick(rings, ["nand3"])


# The NAND ring in OpenSTA

def test_nand_ring_period_is_both_loop_delays_by_hand(nand_path, monkeypatch, tmp_path):
    loops = {"rise": 470 * PS, "fall": 495 * PS}
    monkeypatch.setattr(ring_module, "_sta_pass", lambda library, path, found, folder, slews, analysis: _pass(
        path, loops, {edge: ring_module.SLEW_GUESS for edge in EDGES}))
    timed = sta_ring("x.lib", nand_path, None, tmp_path)
    assert timed.period == pytest.approx(965 * PS, rel=1e-12, abs=0)
    assert sum(timed.stages.values()) == pytest.approx(965 * PS, rel=1e-9, abs=0)


# Stages from the operating point

def _ring_waves(count, delay, vdd=1.2, step=1e-12, periods=6):
    """Trapezoid waves of a settled ring: an edge takes `delay` a stage, and every ramp lasts `delay`."""
    period = 2 * count * delay
    times = np.arange(0, periods * period, step)
    vectors = {"time": times}
    for index in range(1, count + 1):
        rising = index * delay + (0 if index % 2 == 0 else period / 2)
        phase = np.mod(times - rising + delay, period) - delay
        up = np.clip(phase / delay + 0.5, 0, 1)
        down = np.clip((phase - period / 2) / delay + 0.5, 0, 1)
        vectors[f"v(n{index})"] = vdd * (up - down)
    return vectors, period


def test_ring_delays_of_the_copies_by_hand(kit, nand_path):
    vectors, period = _ring_waves(11, 40 * PS)
    lines, saves, rows = copies(kit, nand_path, vectors, period, 1.2, 0.5)
    assert len(rows) == 22 and len(saves) == 44
    for row in rows:
        assert row["ring"] == pytest.approx(40 * PS, rel=1e-3, abs=0), row

    # The copy of stage 3 for a rising output replays node 2 falling, from the rail.
    source = next(line for line in lines if line.startswith("vh3r "))
    values = [float(value) for value in source.split("pwl(")[1].rstrip(")").split()]
    assert values[0] == 0 and values[1] == pytest.approx(1.2)
    assert values[-2] == pytest.approx(2 * LEAD * period, rel=1e-9)
    assert values[-1] == pytest.approx(0.0, abs=1e-9)
    assert "xh3r_next" in "\n".join(lines)


def test_figure_is_the_summed_delays_by_hand():
    rows = [{"ring": 100 * PS, "operating_point": 102 * PS}, {"ring": 50 * PS, "operating_point": 51 * PS}]
    assert history_figure(rows) == pytest.approx(150 / 153 - 1, rel=1e-12)
    with pytest.raises(HistoryError, match="no stage delays"):
        history_figure([])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_history_stage_of_two_unequal_differences_in_either_order(order):
    errors = (0.01, -0.03)
    rows = [{"stage": 1 + index, "error": errors[position]} for index, position in enumerate(order)]
    assert worst_history(rows)["error"] == -0.03


def test_ring_run_without_a_node_fails(kit, nand_path):
    vectors, period = _ring_waves(11, 40 * PS)
    del vectors["v(n5)"]

    class Spice:
        pass

    spice = Spice()
    spice.vectors, spice.period = vectors, period
    corner = load_corners("corners.toml", kit)["tt_1p20V_25C"]

    class Header:
        def output_fraction(self, edge):
            return 0.5

    with pytest.raises(HistoryError, match="the ring run lacks v\\(n5\\)"):
        history_run(None, kit, corner, Header(), nand_path, spice, "")


@pytest.mark.parametrize("count, fails", [(1, True), (2, True), (3, False)])
def test_a_ring_needs_an_odd_count_of_three_or_more(tmp_path, count, fails):
    path = tmp_path / "short.toml"
    path.write_text("[[ring]]\nname = \"short\"\nstages = [" + "{ cell = \"sg13g2_inv_1\", pin = \"A\" }," * count + "]\n")
    if fails:
        with pytest.raises(RingFileError, match=f"ring short: {count} stages"):
            read_rings(path)
    else:
        assert len(read_rings(path)["short"].stages) == 3


@pytest.mark.parametrize("name", ["two words", "nand2/a", ""])
def test_a_ring_name_of_more_than_one_word_fails(tmp_path, name):
    path = tmp_path / "named.toml"
    path.write_text(f"[[ring]]\nname = \"{name}\"\nstages = [" + "{ cell = \"sg13g2_inv_1\", pin = \"A\" }," * 3 + "]\n")
    with pytest.raises(RingFileError, match="ring 1 has no name of one word"):
        read_rings(path)


# The replay and the runs from the operating point

def test_replay_between_samples_and_in_the_last_interval_by_hand():
    times = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    volts = np.array([0.0, 0.2, 1.0, 1.2])
    shifted, values = replay(times, volts, 5 * PS, 27.5 * PS, points=4)
    assert shifted == pytest.approx(np.array([0.0, 7.5, 15.0, 22.5]) * PS)
    # 5 ps, 12.5 ps, 20 ps and 27.5 ps: the first two off the samples, the last in the last interval
    assert values == pytest.approx([0.1, 0.4, 1.0, 1.15])


def test_settled_crossing_leaves_room_for_the_replay():
    period = 400 * PS
    times = np.arange(0, 1000 * PS, 1 * PS)
    # Rising crossings at 150 ps, 450 ps and 990 ps. The last leaves no room for the 66.7 ps after it,
    # and in the first 200 ps neither does the first.
    volts = np.zeros_like(times)
    for start, stop in ((150, 300), (450, 600), (990, 1000)):
        volts[(times >= start * PS) & (times < stop * PS)] = 1.2
    assert settled_crossing(times, volts, 0.6, True, period, "node") == pytest.approx(450 * PS, abs=1 * PS)
    with pytest.raises(HistoryError, match="node has no settled rising crossing"):
        settled_crossing(times[:200], volts[:200], 0.6, True, period, "node")


class _Bench:
    """Returns one input edge and one output edge a copy: the input crosses at 10 ps and the output 50 ps
    later, or never when `silent` names the copy."""

    def __init__(self, silent=None, twice=None):
        self.silent, self.twice = silent, twice

    def use(self, name, template, **fields):
        self.labels = [line.split()[0][1:] for line in fields["instances"].splitlines() if line.startswith("vh")]

    def simulate(self, commands, stop, tmax, saves, uic=False):
        times = np.linspace(0, stop, 2001)
        found = {"time": times}
        for label in self.labels:
            rising_output = label.endswith("r")
            step_in = (times >= 10 * PS).astype(float) * 1.2
            step_out = (times >= 60 * PS).astype(float) * 1.2
            if label == self.twice:
                step_in = 1.2 * (((times >= 10 * PS) & (times < 30 * PS)) | (times >= 40 * PS))
            found[f"v({label}_in)"] = 1.2 - step_in if rising_output else step_in
            out = step_out if rising_output else 1.2 - step_out
            found[f"v({label}_y)"] = np.full_like(times, 0.0 if rising_output else 1.2) if label == self.silent else out
        return found


class _Header:
    def output_fraction(self, edge):
        return 0.5


def test_stages_from_the_operating_point_by_hand(kit, nand_path):
    vectors, period = _ring_waves(11, 40 * PS)

    class Spice:
        pass

    spice = Spice()
    spice.vectors, spice.period = vectors, period
    corner = load_corners("corners.toml", kit)["tt_1p20V_25C"]
    found = history_run(_Bench(), kit, corner, _Header(), nand_path, spice, "")
    for row in found["rows"]:
        assert row["operating_point"] == pytest.approx(50 * PS, abs=0.1 * PS)
        assert row["ring"] == pytest.approx(40 * PS, rel=1e-3)
    assert found["figure"] == pytest.approx(40 / 50 - 1, abs=2e-3)

    with pytest.raises(HistoryError, match="stage 3 from the operating point: no rise output edge"):
        history_run(_Bench(silent="h3r"), kit, corner, _Header(), nand_path, spice, "")
    with pytest.raises(HistoryError, match="stage 5 from the operating point: its input crosses 2 times"):
        history_run(_Bench(twice="h5f"), kit, corner, _Header(), nand_path, spice, "")


def test_stages_that_sum_to_nothing_fail():
    with pytest.raises(HistoryError, match="sum to 0"):
        history_figure([{"ring": 40 * PS, "operating_point": 0.0}])


# Bracket rows and ring results

def test_a_bracket_row_must_name_a_ring_and_a_corner(rings):
    corners = ["tt_1p20V_25C", "ff_1p26V_m40C"]
    listed = [("isochron:ring:bracket/nand2_a/tt_1p20V_25C", "unmet"), ("isochron:ring:bracket/nand2_a/tt_typo", "x"),
              ("isochron:ring:bracket/inverting/tt_1p20V_25C/x", "x"), ("isochron:ring:bracket/tt_1p20V_25C", "x"),
              ("isochron:ring:bracket/nand3/ff_1p26V_m40C", "x"), ("isochron:wires:score/within", "x")]
    found = stale_brackets(listed, rings, corners)
    assert [problem.split()[0] for problem in found] == [key for key, _ in listed[1:5]]


@pytest.mark.parametrize("history", [{"rows": [], "figure": 0.01, "seconds": 1.0}, {"figure": 0.01, "seconds": 1.0},
                                     {"rows": [{"stage": 1}], "figure": 0.01, "seconds": 1.0}, "none"])
def test_a_ring_result_with_garbled_stages_alone_fails_with_the_file_named(tmp_path, history):
    result = {key: {} for key in RESULT_KEYS} | {"ring": "nand2_a", "history": history}
    path = tmp_path / "tt.json"
    path.write_text(json.dumps([result]))
    with pytest.raises(RingError, match="tt.json: the stages from the operating point of ring nand2_a are garbled"):
        _load(path)


@pytest.mark.parametrize("text, said", [("{}", "holds no list"), ("[]", "holds no list"), ("[3]", "not a table"),
                                        ("[{\"ring\": \"a\"}]", "no 'corner' in the result of ring a")])
def test_a_garbled_ring_results_file_fails(tmp_path, text, said):
    path = tmp_path / "tt.json"
    path.write_text(text)
    with pytest.raises(RingError, match=f"tt.json: .*{said}"):
        _load(path)
