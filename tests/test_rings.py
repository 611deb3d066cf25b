from pathlib import Path

import numpy as np
import pytest

from isochron.corners import load_corners
from isochron.kit import find_kit
from isochron.paths.library import EDGES
from isochron.ring import ring as ring_module
from isochron.ring.history import LEAD, HistoryError, copies, history_figure, history_run, worst_history
from isochron.ring.ring import RingError, ring_arcs, ring_path, sta_ring
from isochron.ring.rings import RingFileError, pick, read_rings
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

    with pytest.raises(HistoryError, match="tt_1p20V_25C: the ring run lacks 'v\\(n5\\)'"):
        history_run(None, kit, corner, Header(), nand_path, spice, "")
