from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from isochron.arcs import cellrun, threestate
from isochron.arcs.chosen import choice
from isochron.arcs.cellrun import ArcTask, RunFailed
from isochron.arcs.logic import DISABLE, ENABLE, Function, FunctionError, output_arcs, three_state_arcs
from isochron.arcs.measure import NotCrossed, current_off
from isochron.arcs.threestate import ThreeStateError
from isochron.arcs.outcome import output_report
from isochron.corners import load_corners
from isochron.kit import Kit, KitError, find_kit, subckt_ports
from isochron.liberty.header import read_header
from isochron.liberty.writer import CellModel, Pin, Timing, WriterError, library_text
from isochron.spice import pull
from isochron.spice.bench import Bench, cell_deck_fields
from isochron.stimulus.driver import driver_fields, find_edge

CASES = Path(__file__).parent / "cases"
CORNER = "tt_1p20V_25C"
WRITTEN = choice(CORNER).written
EBUFN = "sg13g2_ebufn_2"


# 10 % current point

def _trace(on):
    times = np.linspace(0, 100e-12, 101)
    share = np.clip(1 - (times - 20e-12) / 50e-12, 0, 1)
    return times, on * share


@pytest.mark.parametrize("on", [2e-4, -2e-4])
def test_current_falls_to_ten_percent_in_either_direction(on):
    times, current = _trace(on)

    delay, fall = current_off(times, current, 10e-12)

    # the share is 0.1 at 20 + 0.9 * 50 = 65 ps and 0.9 at 25 ps
    assert delay == pytest.approx(55e-12, rel=1e-9, abs=0)
    assert fall == pytest.approx(40e-12, rel=1e-9, abs=0)


def test_current_that_comes_back_is_timed_at_its_last_fall():
    times, current = _trace(1e-4)
    current[70:80] = 0.5e-4

    delay, _ = current_off(times, current, 0.0)

    # back at half until 79 ps, then clipped to zero at 80 ps
    assert delay == pytest.approx(79.8e-12, rel=1e-9, abs=0)


def test_current_just_above_ten_percent_at_the_end_is_not_off():
    times = np.linspace(0, 100e-12, 101)
    current = np.where(times < 20e-12, 1e-4, 0.1001e-4)

    with pytest.raises(NotCrossed, match="above 0.1"):
        current_off(times, current, 0.0)


def test_no_current_before_the_edge_is_refused():
    times = np.linspace(0, 100e-12, 101)

    with pytest.raises(NotCrossed, match="no current"):
        current_off(times, np.zeros_like(times), 0.0)


def test_garbled_current_vector_is_refused():
    with pytest.raises(ValueError, match="no usable"):
        current_off([0.0, 1e-12], [1e-4, float("nan")], 0.0)


# DC level of the second bench

@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("knee", [0.805, 1.2 + 0.4 * 0.1 - 0.004])
def test_off_level_between_sweep_points(rising, knee):
    # The share of the on current falls linearly from the knee - 0.4 V to the knee, and the gate
    # runs against the sweep. The second knee puts the 10 % point in the sweep's last interval.
    sweep = np.linspace(0, 1.2, 121) if rising else np.linspace(1.2, 0, 121)
    moved = sweep if rising else 1.2 - sweep
    share = np.clip((knee - moved) / 0.4, 0, 1)
    gate = 1.2 - moved

    level = threestate.off_level(sweep, gate, 3e-4 * share)

    assert level == pytest.approx(1.2 - (knee - 0.04), rel=1e-9, abs=0)


def test_off_level_of_a_current_that_never_falls_fails():
    sweep = np.linspace(0, 1.2, 121)

    with pytest.raises(NotCrossed, match="never falls"):
        threestate.off_level(sweep, sweep, np.full_like(sweep, 1e-4))


# comparisons

def test_disable_check_just_past_its_bound_fails():
    rows = threestate.check_rows("c", "TE_B", "Z", "rise", [0.1e-9, 1e-9], 300e-15, [42.01e-12, 100e-12],
                                 [40e-12, 105e-12])

    assert rows[0]["ratio"] == pytest.approx(1.005, abs=1e-9)
    assert rows[1]["ratio"] == pytest.approx(5 / 5.25, abs=1e-9)


def test_disable_check_refuses_a_short_column():
    with pytest.raises(ThreeStateError, match="2 table values"):
        threestate.check_rows("c", "TE_B", "Z", "rise", [0.1e-9, 1e-9, 2e-9], 300e-15, [1e-12, 2e-12],
                              [1e-12, 2e-12, 3e-12])


@pytest.mark.parametrize("flip", [False, True])
def test_pull_change_finds_the_worst_point_and_its_bound(flip):
    main = np.array([[10e-12, 100e-12], [200e-12, 300e-12]])
    doubled = main.copy()
    doubled[0, 0] += 0.4e-12      # under the 0.5 ps floor
    doubled[1, 1] *= 1.0101       # just past 1 %
    if flip:
        main, doubled = main[::-1, ::-1].copy(), doubled[::-1, ::-1].copy()

    ratio, row, column, _, _ = threestate.pull_change(main, doubled)

    assert ratio == pytest.approx(1.01, abs=1e-9)
    assert (row, column) == ((0, 0) if flip else (1, 1))


def test_pull_change_refuses_tables_of_other_shapes():
    with pytest.raises(ThreeStateError, match="shapes"):
        threestate.pull_change(np.ones((2, 2)), np.ones((2, 3)))


# arcs of a three-state output

def test_ebufn_arcs():
    found = output_arcs(["A", "TE_B"], "Z", Function.parse("A"), Function.parse("TE_B"))
    summary = [(arc.pin, arc.side, arc.kind, arc.sense, arc.input_edges, arc.output_edge(arc.input_edges[0]))
               for arc in found]

    assert summary == [
        ("A", (("TE_B", 0),), "combinational", "positive_unate", ("rise", "fall"), "rise"),
        ("TE_B", (("A", 0),), ENABLE, "negative_unate", ("fall",), "fall"),
        ("TE_B", (("A", 0),), DISABLE, "positive_unate", ("rise",), "rise"),
        ("TE_B", (("A", 1),), ENABLE, "negative_unate", ("fall",), "rise"),
        ("TE_B", (("A", 1),), DISABLE, "positive_unate", ("rise",), "fall")]


def test_an_active_high_enable_turns_the_senses_round():
    found = three_state_arcs(["A", "EN"], "Z", Function.parse("!A"), Function.parse("!EN"))

    assert [(arc.kind, arc.sense, arc.input_edges) for arc in found if arc.side == (("A", 0),)] == [
        (ENABLE, "positive_unate", ("rise",)), (DISABLE, "negative_unate", ("fall",))]


def test_a_pin_that_drives_and_enables_is_refused():
    with pytest.raises(FunctionError, match="both drives and enables"):
        three_state_arcs(["A", "B"], "Z", Function.parse("A&B"), Function.parse("A"))


# enabled device

def test_ebufn_enabled_devices():
    kit = find_kit()
    ports = subckt_ports(kit, EBUFN)

    high = threestate.enabled_device(kit, EBUFN, ports, "Z", "TE_B", 1)
    low = threestate.enabled_device(kit, EBUFN, ports, "Z", "TE_B", 0)

    assert (high.instance, high.gate, high.channel) == ("XP2", "TE_B", "p")
    assert (low.instance, low.gate, low.channel) == ("XN3", "net3", "n")
    assert low.current == "@n.xdut.xn3.nsg13_lv_nmos[ids]"
    assert high.gate_node(ports) == "te_b" and low.gate_node(ports) == "xdut.net3"


def test_a_stage_with_two_switched_devices_is_refused(tmp_path):
    folder = tmp_path / "libs.ref" / "sg13g2_stdcell" / "spice"
    folder.mkdir(parents=True)
    (folder / "sg13g2_stdcell.spice").write_text(
        ".subckt nokit_buf Z A EN VDD VSS\n"
        "XP1 n1 EN VDD VDD sg13_lv_pmos w=1u l=130n\n"
        "XP2 Z EN n1 VDD sg13_lv_pmos w=1u l=130n\n"
        "XN1 Z A VSS VSS sg13_lv_nmos w=1u l=130n\n"
        ".ends\n")
    kit = Kit(tmp_path)

    with pytest.raises(KitError, match="2 devices that EN switches"):
        threestate.enabled_device(kit, "nokit_buf", ["Z", "A", "EN", "VDD", "VSS"], "Z", "EN", 1)
    with pytest.raises(KitError, match="0 devices that EN switches"):
        threestate.enabled_device(kit, "nokit_buf", ["Z", "A", "EN", "VDD", "VSS"], "Z", "EN", 0)


# Liberty index

def _model(loads, offset):
    table = [[1e-10 * (1 + row + column) for column in range(len(loads))] for row in range(2)]
    timing = Timing("A", "positive_unate", None, {name: table for name in
                                                  ("cell_rise", "rise_transition", "cell_fall", "fall_transition")})
    output = Pin("Z", "output", "A", "TE_B", offset["rise"], offset["fall"], (offset["rise"],) * 2,
                 (offset["fall"],) * 2, loads[-1], [timing], offset)
    return CellModel("isochron_tri", 1.0, [Pin("A", "input", None, None, 2e-15, 2e-15, (2e-15,) * 2, (2e-15,) * 2),
                                           output], (20e-12, 200e-12), loads)


def _library(model):
    kit = find_kit()
    corner = load_corners("corners.toml", kit)[CORNER]
    return library_text("isochron_test", read_header(kit.typ_liberty), corner, [model], "test")


def test_rise_and_fall_tables_get_their_own_index_offset():
    text = _library(_model((1e-15, 300e-15), {"rise": 4.5e-15, "fall": 7.4e-15}))
    library = parse_liberty(text)
    templates = {str(group.args[0]): [float(value) for value in str(group.get("index_2")[0]).strip('"').split(",")]
                 for group in library.get_groups("lu_table_template")}
    timing = library.get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
    used = {table: str(timing.get_groups(table)[0].args[0]) for table in
            ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}

    assert templates[used["cell_rise"]] == pytest.approx([0.0055, 0.3045])
    assert templates[used["rise_transition"]] == pytest.approx([0.0055, 0.3045])
    assert templates[used["cell_fall"]] == pytest.approx([0.0084, 0.3074])
    assert templates[used["fall_transition"]] == pytest.approx([0.0084, 0.3074])
    assert "rise_capacitance_range (0.0045, 0.0045);" in text
    assert "fall_capacitance_range (0.0074, 0.0074);" in text


def test_negative_external_capacitor_is_refused_by_cell_and_table():
    with pytest.raises(WriterError, match="isochron_tri pin Z A combinational cell_rise.*-0.5 fF is negative"):
        _library(_model((-0.5e-15, 300e-15), {"rise": 4.5e-15, "fall": 7.4e-15}))


# ngspice benches

@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    kit = find_kit()
    corner = load_corners("corners.toml", kit)[CORNER]
    header = read_header(kit.typ_liberty)
    bench = Bench(kit, tmp_path_factory.mktemp("threestate"), None, "test")
    bench.use("driver", "driver.sp", **driver_fields(kit, corner))
    slew = WRITTEN.condition.slew
    edges = {direction: {slew: find_edge(bench, corner, direction, slew)[0], 18.6e-12:
                         find_edge(bench, corner, direction, 18.6e-12)[0]} for direction in ("rise", "fall")}
    return SimpleNamespace(kit=kit, corner=corner, header=header, bench=bench, edges=edges)


def test_charge_over_swing_of_capacitors_is_their_sum(setup):
    found, _ = threestate.output_runs(setup.bench, setup.kit, setup.corner, setup.edges, WRITTEN.condition,
                                      "isochron_plain_output", ["Z", "A", "TE_B", "VDD", "VSS"], "Z", ["A", "TE_B"],
                                      [(("A", 0), ("TE_B", 1))], extra=str(CASES / "plain_output.sp"))

    for direction in ("rise", "fall"):
        assert found[((("A", 0), ("TE_B", 1)), direction)] == pytest.approx(5e-15, rel=0.002, abs=0)


def _disable_task(setup, device):
    kit, corner = setup.kit, setup.corner
    ports = subckt_ports(kit, EBUFN)
    return ArcTask(corner, EBUFN, ports, ["A", "TE_B"], ["Z"], "TE_B", "Z", (("A", 1),), "positive_unate", "rise",
                   (18.6e-12,), (300e-15,), setup.edges["rise"], [], (0, 0), setup.header, DISABLE, 1, ("Z",),
                   device, pull.DISABLE_PULL, (device,))


def test_missing_current_vector_fails_the_point(setup):
    task = _disable_task(setup, "@n.xdut.xp9.nsg13_lv_pmos[ids]")
    setup.bench.use("disable", "cell.sp", **cell_deck_fields(setup.kit, setup.corner, task.cell, task.ports,
                                                             task.inputs, task.outputs, task.three_state))

    with pytest.raises(RunFailed, match=r"sg13g2_ebufn_2 TE_B\(rise\) disable .*xp9"):
        cellrun._point(setup.bench, task, setup.edges["rise"][18.6e-12], 300e-15, 200e-12, 10e-12)


def test_negative_load_fails_the_point_before_a_run(setup):
    task = _disable_task(setup, "@n.xdut.xp2.nsg13_lv_pmos[ids]")
    runs = setup.bench.runs

    with pytest.raises(RunFailed, match="-1 fF external capacitor is negative"):
        cellrun._point(setup.bench, task, setup.edges["rise"][18.6e-12], -1e-15, 200e-12, 10e-12)
    assert setup.bench.runs == runs


def test_disable_table_point_and_second_bench_agree_on_ebufn(setup):
    kit, corner = setup.kit, setup.corner
    ports = subckt_ports(kit, EBUFN)
    device = threestate.enabled_device(kit, EBUFN, ports, "Z", "TE_B", 0)
    task = replace(_disable_task(setup, device.current), side=(("A", 0),), level=0)
    setup.bench.use("disable", "cell.sp", **cell_deck_fields(kit, corner, task.cell, task.ports, task.inputs,
                                                             task.outputs, task.three_state, (device.current,)))
    point, _ = cellrun._point(setup.bench, task, setup.edges["rise"][18.6e-12], 300e-15, 200e-12, 10e-12)
    check = threestate.disable_check(setup.bench, kit, corner, setup.header, setup.edges, EBUFN, ports, ["A", "TE_B"],
                                     "TE_B", "Z", (("A", 0),), 0, device, [18.6e-12], "rise")

    # XN3 turns off about 26 ps after TE_B's 50 % point at tt
    assert 15e-12 < point["delay"] < 40e-12
    assert abs(check["delays"][0] - point["delay"]) < 0.05 * point["delay"]


def test_output_report_writes_the_chosen_mean_and_the_whole_spread():
    other = replace(WRITTEN.condition, slew=18.6e-12)
    tasks = [SimpleNamespace(cell="c", output="Z", condition=condition) for condition in (WRITTEN.condition, other)]
    results = [{"found": {((("A", 0),), "rise"): 4e-15, ((("A", 1),), "rise"): 6e-15,
                          ((("A", 0),), "fall"): 5e-15, ((("A", 1),), "fall"): 5e-15}},
               {"found": {((("A", 0),), "rise"): 3e-15, ((("A", 1),), "rise"): 7e-15,
                          ((("A", 0),), "fall"): 5.5e-15, ((("A", 1),), "fall"): 4.5e-15}}]

    report = output_report("c", tasks, results, WRITTEN.condition)

    assert report["Z"]["rise"] == pytest.approx(5e-15, abs=0)
    assert report["Z"]["fall"] == pytest.approx(5e-15, abs=0)
    assert report["Z"]["rise_spread"] == [3e-15, 7e-15]
    assert report["Z"]["fall_spread"] == [4.5e-15, 5.5e-15]


# pull networks

def _task(kind, level, ohms=None):
    corner = SimpleNamespace(name=CORNER, vdd=1.2)
    return ArcTask(corner, EBUFN, [], ["A", "TE_B"], ["Z"], "TE_B", "Z", (("A", level),), "negative_unate", "fall",
                   (), (), {}, [], (0, 0), None, kind, level, ("Z",), None, ohms)


def test_enable_pull_holds_the_opposite_rail_until_the_edge_starts():
    assert cellrun.pull_setting(_task(ENABLE, 1), "Z") == (pull.ENABLE_PULL, 0.0, cellrun.START)
    assert cellrun.pull_setting(_task(ENABLE, 0), "Z") == (pull.ENABLE_PULL, 1.2, cellrun.START)


def test_disable_pull_holds_for_the_whole_run_at_its_own_value():
    assert cellrun.pull_setting(_task(DISABLE, 1), "Z") == (pull.DISABLE_PULL, 0.0, None)
    assert cellrun.pull_setting(_task(DISABLE, 0, 100.0), "Z") == (100.0, 1.2, None)


def test_data_arcs_leave_the_pull_open():
    task = replace(_task("combinational", None), pin="A", side=(("TE_B", 0),))
    ohms, _, release = cellrun.pull_setting(task, "Z")

    assert release == 0.0
    assert pull.pull_commands("z", ohms, 0.0, release)[-1] == "alter @vpullhold_z[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]"


def test_pull_lines_go_only_into_three_state_decks():
    kit = find_kit()
    corner = load_corners("corners.toml", kit)[CORNER]
    plain = cell_deck_fields(kit, corner, "sg13g2_inv_1", ["Y", "A", "VDD", "VSS"], ["A"], ["Y"])
    three_state = cell_deck_fields(kit, corner, EBUFN, subckt_ports(kit, EBUFN), ["A", "TE_B"], ["Z"], ("Z",),
                                   ("@n.xdut.xp2.nsg13_lv_pmos[ids]",))

    assert plain["loads"] == "cload_y y 0 1f"
    assert plain["saves"] == "v(y) i(va)"
    assert three_state["loads"].splitlines() == ["cload_z z 0 1f", *pull.pull_lines("z"), pull.SWITCH_MODEL]
    assert three_state["saves"].endswith("@n.xdut.xp2.nsg13_lv_pmos[ids]")
