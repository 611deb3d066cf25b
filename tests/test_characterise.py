import json

import numpy as np
import pytest

from isochron.arcs import cellrun
from isochron.arcs.cellrun import ArcTask, RunFailed
from isochron.arcs.tables import Grid, geometric
from isochron.arcs.tasks import NotBuilt
from isochron.characterise import characterise
from isochron.cli import main
from isochron.corners import CornerError, load_corners
from isochron.kit import KitError, find_kit, subckt_ports
from isochron.liberty.header import read_header
from isochron.spice.bench import Bench
from isochron.spice.cache import Cache
from isochron.stimulus.driver import driver_fields, find_edge

SMALL = Grid((18.6e-12, 164.46e-12, 2.5074e-9), (1e-15, 12.617e-15, 300e-15))
# Narrow enough that bilinear interpolation holds, so the cell is written.
NARROW = Grid(tuple(geometric(18.6e-12, 164.46e-12, 6)), tuple(geometric(1e-15, 12.617e-15, 6)))


def test_pool_size_does_not_change_the_library(tmp_path):
    texts = []
    for jobs in (1, 2):
        out = tmp_path / f"j{jobs}.lib"
        characterise("tt_1p20V_25C", ["sg13g2_inv_1"], out, jobs, build=str(tmp_path / f"build{jobs}"),
                     grid=NARROW, use_cache=False)
        texts.append(out.read_bytes())

    assert texts[0] == texts[1]
    assert b"cell (sg13g2_inv_1)" in texts[0]


def test_cache_returns_the_same_library(tmp_path):
    build = str(tmp_path / "build")
    first = characterise("tt_1p20V_25C", ["sg13g2_inv_1"], tmp_path / "a.lib", 2, build=build, grid=SMALL)
    second = characterise("tt_1p20V_25C", ["sg13g2_inv_1"], tmp_path / "b.lib", 2, build=build, grid=SMALL)

    assert (tmp_path / "a.lib").read_text() == (tmp_path / "b.lib").read_text()
    assert second["cells"][0]["runs"] == 0
    # A point run again with a finer step is stored once, so there can be fewer hits than runs.
    assert 0 < second["cells"][0]["cache_hits"] <= first["cells"][0]["runs"]


def failing_task(kit, corner, bench):
    bench.use(f"driver_{corner.name}", "driver.sp", **driver_fields(kit, corner))
    edge, _ = find_edge(bench, corner, "rise", 18.6e-12)
    return ArcTask(corner, "sg13g2_inv_1", subckt_ports(kit, "sg13g2_inv_1"), ["A"], ["Y"], "A", "Y", (),
                   "negative_unate", "rise", (18.6e-12,), (300e-15,), {18.6e-12: edge}, [], (0, 0),
                   read_header(kit.typ_liberty))


def test_failed_run_raises_and_leaves_no_cache_row(tmp_path, monkeypatch):
    kit = find_kit()
    corner = load_corners("corners.toml", kit)["tt_1p20V_25C"]
    cache = Cache(tmp_path / "results.sqlite")
    bench = Bench(kit, tmp_path / "run", cache, "test")
    task = failing_task(kit, corner, bench)
    monkeypatch.setattr(cellrun, "WINDOW_DOUBLINGS", 0)
    monkeypatch.setattr(cellrun, "FIRST_WINDOW", 1e-12)

    result = cellrun.run_arc(bench, kit, task)

    assert result.error is not None
    assert "sg13g2_inv_1" in result.error and "tt_1p20V_25C" in result.error
    assert "load 300 fF" in result.error
    assert cache.db.execute("select count(*) from result").fetchone()[0] == 0


def test_failed_point_raises_run_failed(tmp_path, monkeypatch):
    kit = find_kit()
    corner = load_corners("corners.toml", kit)["tt_1p20V_25C"]
    bench = Bench(kit, tmp_path / "run", None, "test")
    task = failing_task(kit, corner, bench)
    bench.use("cell", "cell.sp", **cellrun.cell_deck_fields(kit, corner, task.cell, task.ports, task.inputs, task.outputs))
    monkeypatch.setattr(cellrun, "WINDOW_DOUBLINGS", 1)

    with pytest.raises(RunFailed, match="after 1 doublings"):
        cellrun._point(bench, task, task.edges[18.6e-12], 300e-15, 1e-12, 1e-12)


def test_bad_corner_file_keeps_the_old_library(tmp_path):
    out = tmp_path / "kept.lib"
    out.write_text("library (old) {}\n")
    garbled = tmp_path / "corners.toml"
    garbled.write_text("[[corner]]\nname = \"x\"\nvdd = 1.0.8\n")

    with pytest.raises(CornerError, match="corners.toml"):
        characterise("x", ["sg13g2_inv_1"], out, 1, corners_file=str(garbled), build=str(tmp_path / "build"))
    assert out.read_text() == "library (old) {}\n"


def test_unknown_cell_fails_before_writing(tmp_path):
    out = tmp_path / "kept.lib"
    out.write_text("library (old) {}\n")

    with pytest.raises(KitError, match="sg13g2_nosuch_1"):
        characterise("tt_1p20V_25C", ["sg13g2_nosuch_1"], out, 1, build=str(tmp_path / "build"))
    assert out.read_text() == "library (old) {}\n"


def test_report_names_cells_and_checks(tmp_path):
    summary = characterise("tt_1p20V_25C", ["sg13g2_inv_1"], tmp_path / "x.lib", 2, build=str(tmp_path / "build"),
                           grid=SMALL, report=tmp_path / "x.json")
    stored = json.loads((tmp_path / "x.json").read_text())

    assert stored["cells"][0]["name"] == "sg13g2_inv_1"
    checks = summary["cells"][0]["checks"]
    assert len([check for check in checks if check.get("check") != "curvature"]) == 4
    # one curvature point a table, each at the centre of a grid cell
    curved = [check for check in checks if check.get("check") == "curvature"]
    assert len({check["table"] for check in curved}) == 4
    assert all(check["slew"] not in SMALL.slews and check["load"] not in SMALL.loads for check in curved)
    assert all(check["ratio"] >= 0 for check in checks)


def test_a_latch_is_refused_before_any_run(tmp_path):
    with pytest.raises(NotBuilt, match="sg13g2_dlhq_1: a latch group is not built yet") as found:
        characterise("tt_1p20V_25C", ["sg13g2_dlhq_1"], tmp_path / "x.lib", 1, build=str(tmp_path / "build"))
    assert "signoff/pending" not in str(found.value)
    assert not (tmp_path / "x.lib").exists()


@pytest.mark.parametrize("command", [["characterise", "--cells", "sg13g2_inv_1", "--out", "x.lib"],
                                     ["waveform", "--shape", "mean"], ["paths", "--lib", "x.lib"],
                                     ["wires", "--tcl", "x.tcl"]])
def test_every_command_refuses_an_unknown_corner_alike(command, capsys):
    assert main([command[0], "--corner", "nokit_corner", *command[1:]]) == 2
    said = capsys.readouterr().err
    assert said.startswith("isochron: corners.toml: no corner named nokit_corner (known: tt_1p20V_25C, ")


def test_extrapolated_corner_says_so_once_on_the_console(tmp_path, capsys):
    assert main(["characterise", "--corner", "ss_1p08V_150C", "--cells", "sg13g2_inv_1", "-j", "2", "--out",
                 str(tmp_path / "x.lib"), "--build", str(tmp_path / "build"), "--no-cache"]) == 0
    said = [line for line in capsys.readouterr().out.splitlines() if "wrote" not in line]
    assert sum("extrapolated" in line for line in said) == 1
    assert "ss_1p08V_150C: 150 C lies outside -40 to 125 C, so the models are extrapolated" in said


def test_non_unate_cell_gets_a_when_group_per_sense_and_a_default(tmp_path):
    summary = characterise("tt_1p20V_25C", ["sg13g2_xnor2_1"], tmp_path / "x.lib", 4, build=str(tmp_path / "build"),
                           grid=NARROW)
    cell = summary["cells"][0]
    text = (tmp_path / "x.lib").read_text()

    assert cell["written"], cell["error"]
    assert [(group["pin"], group["sense"], group["when"]) for group in cell["groups"]] == [
        ("A", "positive_unate", "B"), ("A", "negative_unate", "!B"), ("A", "non_unate", None),
        ("B", "positive_unate", "A"), ("B", "negative_unate", "!A"), ("B", "non_unate", None)]
    assert 'when : "!B";' in text and 'when : "A";' in text
    # four tables a group, each checked at its unseen points and again at its curvature point
    assert len([check for check in cell["checks"] if check.get("check") != "curvature"]) == 6 * 4
    assert len([check for check in cell["checks"] if check.get("check") == "curvature"]) == 6 * 4
    # a default group that misses is left out alone, and only then
    defaults = [group for group in cell["groups"] if group["kind"] == "default"]
    assert text.count("timing_sense : non_unate;") == sum(group["written"] for group in defaults)
    for group in defaults:
        rows = [check for check in cell["checks"] if check["table"].startswith(f"sg13g2_xnor2_1/{group['pin']}->Y/default/")]
        assert len(rows) == 2 * 4
        assert group["written"] == all(row["ratio"] <= 1 for row in rows)


def inverter_point(tmp_path, slew, load):
    """A bench and a one-point task of sg13g2_inv_1 A rising at tt, with its driver edge."""
    kit = find_kit()
    corner = load_corners("corners.toml", kit)["tt_1p20V_25C"]
    bench = Bench(kit, tmp_path / "run", None, "test")
    bench.use(f"driver_{corner.name}", "driver.sp", **driver_fields(kit, corner))
    edge, _ = find_edge(bench, corner, "rise", slew)
    task = ArcTask(corner, "sg13g2_inv_1", subckt_ports(kit, "sg13g2_inv_1"), ["A"], ["Y"], "A", "Y", (),
                   "negative_unate", "rise", (slew,), (load,), {slew: edge}, [], (0, 0),
                   read_header(kit.typ_liberty))
    bench.use("cell", "cell.sp", **cellrun.cell_deck_fields(kit, corner, task.cell, task.ports, task.inputs, task.outputs))
    return bench, task, edge


def test_a_run_that_stops_after_the_output_edge_measures_the_same(tmp_path):
    bench, task, edge = inverter_point(tmp_path, 1.4541e-9, 12.617e-15)

    whole, _ = cellrun._point(bench, task, edge, 12.617e-15, 200e-12, 20e-12)
    short, _ = cellrun._point(bench, task, edge, 12.617e-15, 200e-12, 20e-12, whole_edge=False)

    # The input edge lasts several ns past its threshold, so the short run ends well before it.
    assert edge.duration > 2e-9
    assert short["delay"] == pytest.approx(whole["delay"], rel=1e-6, abs=0)
    assert short["slew"] == pytest.approx(whole["slew"], rel=1e-6, abs=0)


def test_a_step_guessed_from_a_much_slower_neighbour_is_run_again(tmp_path):
    bench, task, edge = inverter_point(tmp_path, 18.6e-12, 1e-15)

    before = bench.runs
    close, _ = cellrun._point(bench, task, edge, 1e-15, 200e-12, 5e-12, whole_edge=False)
    once = bench.runs - before
    coarse, _ = cellrun._point(bench, task, edge, 1e-15, 200e-12, 200e-12, whole_edge=False)

    # A 5 ps guess is within 1.5 x of the light load's own slew, a 200 ps guess is not.
    assert once == 1 and bench.runs - before == 3
    assert coarse["slew"] == pytest.approx(close["slew"], rel=0.01, abs=0)
    assert 5e-12 / 1.5 < close["slew"] < 200e-12 / 1.5


def test_buf_8_gets_the_load_index_to_2p4_pf():
    from isochron.arcs.grids import cell_grid

    wide, standard = cell_grid("sg13g2_buf_8"), cell_grid("sg13g2_inv_1")

    assert wide.loads[0] == pytest.approx(1e-15, rel=1e-9, abs=0) and wide.loads[-1] == pytest.approx(2.4e-12, rel=1e-9, abs=0)
    assert len(wide.loads) == 10
    assert np.allclose(np.diff(np.log(wide.loads)), np.log(2400) / 9, rtol=1e-4)
    assert standard.loads[-1] == pytest.approx(300e-15, rel=1e-9, abs=0)
    assert wide.slews == standard.slews
    assert cell_grid("sg13g2_buf_8", SMALL) == SMALL


def test_three_state_cell_gets_data_enable_and_disable_groups(tmp_path):
    summary = characterise("tt_1p20V_25C", ["sg13g2_ebufn_2"], tmp_path / "x.lib", 4, build=str(tmp_path / "build"),
                           grid=NARROW)
    cell = summary["cells"][0]
    text = (tmp_path / "x.lib").read_text()
    disable = text[text.index("timing_type : three_state_disable;"):]
    disable = disable[:disable.index("\n      }\n")]

    assert cell["written"], cell["error"]
    assert [(group["pin"], group["timing_type"], group["sense"]) for group in cell["groups"]] == [
        ("A", "combinational", "positive_unate"), ("TE_B", "three_state_enable", "negative_unate"),
        ("TE_B", "three_state_disable", "positive_unate")]
    assert all(table in disable for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"))
    # four tables a group, each checked at its unseen points and again at its curvature point
    assert len([check for check in cell["checks"] if check.get("check") != "curvature"]) == 3 * 4
    assert len([check for check in cell["checks"] if check.get("check") == "curvature"]) == 3 * 4
    assert len(cell["pull_check"]) == 4
    assert {row["edge"] for row in cell["disable_check"]} == {"rise", "fall"}
    assert len(cell["disable_check"]) == 2 * len(NARROW.slews)
    assert all(row["ratio"] <= 1 for row in cell["pull_check"] + cell["disable_check"])
    rise, fall = cell["outputs"]["Z"]["rise"], cell["outputs"]["Z"]["fall"]
    assert f"rise_capacitance_range ({rise / 1e-12:.5g}, {rise / 1e-12:.5g});" in text
    assert f"fall_capacitance_range ({fall / 1e-12:.5g}, {fall / 1e-12:.5g});" in text


def test_dense_cell_gains_the_geometric_midpoints_of_its_last_slew_intervals():
    from isochron.arcs import tables
    from isochron.arcs.grids import DENSE_SLEWS, cell_grid
    standard = tables.Grid.standard()
    found = cell_grid("sg13g2_ebufn_2")
    dense = DENSE_SLEWS["sg13g2_ebufn_2"]
    assert len(found.slews) == len(standard.slews) + dense
    assert found.loads == standard.loads
    assert set(standard.slews) <= set(found.slews)
    # each added point halves one of the last intervals in ratio: 843.25 ps and 1454.1 ps give 1107.3 ps
    added = sorted(set(found.slews) - set(standard.slews))
    assert added[1] == pytest.approx((0.84325e-9 * 1.4541e-9) ** 0.5, rel=1e-4, abs=0)
    assert all(low < middle < high for middle, low, high in zip(added, standard.slews[-dense - 1:], standard.slews[-dense:]))
    # other cells keep the standard index, and a given grid wins over both
    assert cell_grid("sg13g2_inv_1") == standard
    assert cell_grid("sg13g2_ebufn_2", standard) == standard
