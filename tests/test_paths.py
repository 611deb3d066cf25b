import dataclasses
import json

import numpy as np
import pytest

from isochron.cli import main
from isochron.corners import load_corners
from isochron.kit import find_kit
from isochron.liberty.header import read_header
from isochron.liberty.point import point_text
from isochron.paths import report, simulate, sta
from isochron.paths.gate import PATH_DELAY_BOUND, PathFigure, judge, summary
from isochron.paths.library import EDGES, Arc, PathError, library_arcs
from isochron.paths.netlist import (OFF_PATH_LOAD, build_paths, instances, off_path_outputs, spice_instances,
                                    spice_loads, verilog, path_arcs)
from isochron.paths.simulate import SpicePath, SpiceTiming
from isochron.spice.bench import Bench
from isochron.spice.pull import ENABLE_PULL, SWITCH_MODEL
from isochron.spice.session import SpiceError

LINEAR = "tests/cases/paths_linear.lib"
WHEN = "tests/cases/paths_when.lib"
ENABLE = "tests/cases/paths_enable.lib"
REFERENCE = "lib/reference/tt_1p20V_25C.lib"
CORNER = "tt_1p20V_25C"
RISE_SLEW = 50e-12
FALL_SLEW = 120e-12


def spice_stand_in(library):
    """Input slews as an ngspice run would give them, without the run."""
    found = library_arcs(library)
    paths = build_paths(found)
    timing = SpiceTiming(CORNER, 1.2, found.name, paths, skipped=found.skipped)
    for path in paths:
        timing.results[path.name] = SpicePath(path.name, {"rise": RISE_SLEW, "fall": FALL_SLEW}, {}, {}, 0.0, 0, 0.0)
    return timing


# Gate decision

def test_gate_just_past_the_bound_fails():
    worst, passed = judge([PathFigure("fanout1", "max", "rise", 110.01e-12, 100e-12)])
    assert not passed
    assert worst.error == pytest.approx(0.1001)


def test_gate_just_inside_the_bound_passes():
    worst, passed = judge([PathFigure("fanout1", "max", "rise", 109.99e-12, 100e-12),
                          PathFigure("fanout1", "max", "fall", 90.02e-12, 100e-12)])
    assert passed
    assert worst.error == pytest.approx(0.0999)


def test_bound_is_ten_percent():
    assert PATH_DELAY_BOUND == 0.10


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_paths_in_either_order(order):
    short = PathFigure("fanout4", "max", "fall", 95e-12, 100e-12)
    long = PathFigure("load", "max", "rise", 1080e-12, 1000e-12)
    worst, passed = judge([short, long][::order])
    assert worst == long
    assert passed


def test_no_figures_fail():
    with pytest.raises(PathError, match="no path figures"):
        judge([])


def test_non_finite_figure_fails():
    with pytest.raises(PathError, match="fanout1 min delay, fall start"):
        judge([PathFigure("fanout1", "min", "fall", float("nan"), 100e-12)])


# Paths from the library

def test_chain_passes_every_arc_with_both_edges():
    found = library_arcs(LINEAR)
    fanout1, fanout4, load = build_paths(found)[:3]

    assert 9 <= len(fanout1.stages) <= 12
    assert {arc.label for arc in fanout1.stages} == {arc.label for arc in found.arcs}
    for start in EDGES:
        edges = fanout1.edges(start)
        passed = {(stage.label, edge) for stage, edge in zip(fanout1.stages, edges)}
        assert passed == {(arc.label, edge) for arc in found.arcs for edge in EDGES}
    assert fanout1.tail.cell == "sg13g2_inv_1"
    assert fanout4.stages == fanout1.stages and fanout4.fanout == 4
    assert load.loads[0] == pytest.approx(1e-15, rel=1e-9, abs=0) and load.loads[-1] == pytest.approx(300e-15, rel=1e-9, abs=0)
    assert np.allclose(np.diff(np.log(load.loads)), np.log(300) / (len(load.stages) - 1))


def test_side_pins_follow_the_function():
    arcs = {arc.pin: arc for arc in library_arcs(LINEAR).arcs if arc.cell == "sg13g2_nand2b_1"}
    assert arcs["B"].side == (("A_N", 0),) and arcs["B"].sense == "negative_unate"
    assert arcs["A_N"].side == (("B", 1),) and arcs["A_N"].sense == "positive_unate"


def test_fanout4_netlist_has_three_copies_per_stage():
    path = build_paths(library_arcs(LINEAR))[1]
    text = verilog(path)
    assert text.count("(.A_N(n1)") == 4
    assert text.count("_c") == 3 * len(path.stages)


def test_every_output_off_the_path_is_loaded():
    fanout1, fanout4, _ = build_paths(library_arcs(LINEAR))[:3]
    assert off_path_outputs(fanout1) == ["out"]
    assert len(off_path_outputs(fanout4)) == 1 + 3 * len(fanout4.stages)
    loads = spice_loads(fanout4)
    assert all(f" {net} 0 {OFF_PATH_LOAD:.6e}" in loads for net in off_path_outputs(fanout4))


def _inverter_chains(library=LINEAR):
    return [path for path in build_paths(library_arcs(library)) if path.input_slew is not None]


def test_the_inverter_chain_drives_one_more_inverter_from_each_copy():
    chains = _inverter_chains()
    assert [(path.name, path.input_slew) for path in chains] == [("inv_fanout4_50ps", 50e-12),
                                                                  ("inv_fanout4_400ps", 400e-12)]
    path = chains[0]
    assert {stage.cell for stage in path.stages} == {"sg13g2_inv_1"} and len(path.stages) == 6
    named = {name: nets for name, _, nets in instances(path)}
    # every stage output: the next stage and three copies, each copy's output one more inverter pin
    assert sum(nets.get("A") == "n3" for nets in named.values()) == 4
    assert named["s3_c2"]["Y"] == "s3_c2_out" and named["s3_c2_load"] == {"A": "s3_c2_out"}
    assert off_path_outputs(path) == ["out"] + [f"s{index}_c{copy}_load_y" for index in range(1, 7) for copy in (1, 2, 3)]
    text = verilog(path)
    assert "  wire s6_c3_out;" in text and text.count("sg13g2_inv_1 s") == 1 + 6 + 6 * 3 * 2


def test_the_inverter_chain_takes_its_input_edge_without_the_buffer(setting):
    kit = setting[0]
    lines = spice_instances(kit, _inverter_chains()[1]).splitlines()
    assert lines[0] == "vlink ramp in 0"
    assert not any("sg13g2_buf_2" in line for line in lines)
    assert any(line.startswith("xbuf ") for line in spice_instances(kit, build_paths(library_arcs(LINEAR))[0]).splitlines())
    # the two input slews are two circuits, run apart
    assert len({simulate.circuit(path) for path in _inverter_chains()}) == 2


def test_the_replayed_edge_at_the_path_input_by_hand():
    class Ramp:
        duration = 100e-12

        def pwl(self, start, vdd):
            return np.array([start, start + 100e-12]), np.array([vdd, 0.0])
    path = _inverter_chains()[0]
    command = simulate.ramp_command(path, "fall", 1.2, 0.0, 1e-9, {"fall": Ramp()})
    numbers = [float(word) for word in command.split("[", 2)[2].strip(" ]").split()]
    assert numbers == pytest.approx([0.0, 1.2, 50e-12, 1.2, 150e-12, 0.0, 1e-9, 0.0])


def test_when_groups_set_the_side_state():
    found = library_arcs(WHEN)
    xnor = {(arc.pin, arc.when): arc for arc in found.arcs if arc.cell == "sg13g2_xnor2_1"}
    assert xnor[("A", "!B")].side == (("B", 0),) and xnor[("A", "!B")].sense == "negative_unate"
    assert xnor[("A", "B")].side == (("B", 1),) and xnor[("A", "B")].sense == "positive_unate"
    assert [arc.side for arc in found.arcs if arc.cell == "sg13g2_ebufn_2"] == [(("TE_B", 0),)]
    assert found.disabled == (("sg13g2_ebufn_2", "TE_B", "Z"),)
    reasons = " ".join(reason for _, reason in found.skipped)
    assert "three_state_disable" in reasons and "default group" in reasons


def test_library_without_inverter_is_refused(tmp_path):
    text = open(WHEN).read().replace("cell (sg13g2_inv_1)", "cell (sg13g2_inv_2)")
    (tmp_path / "no_inverter.lib").write_text(text)
    with pytest.raises(PathError, match="no sg13g2_inv_1"):
        build_paths(library_arcs(tmp_path / "no_inverter.lib"))


# OpenSTA

def test_stage_delay_is_the_table_value_by_hand(tmp_path):
    timing = sta.sta_timing(LINEAR, spice_stand_in(LINEAR), tmp_path)
    fanout1, fanout4, load = (timing.results[name] for name in ("fanout1", "fanout4", "load"))

    # Rise start: inv_1 A rises, Y falls into the next A_N's fall capacitance (2.5 fF).
    # cell_fall = 0.020 + 0.3 slew + 1.0 C in ns and pF, exact on the linear table.
    assert fanout1.arrivals[("max", "rise")][1] == pytest.approx((0.020 + 0.3 * 0.050 + 1.0 * 0.0025) * 1e-9, abs=1e-15)
    # Fall start: Y rises into A_N's rise capacitance (1.5 fF); cell_rise = 0.010 + 0.5 slew + 2.0 C.
    assert fanout1.arrivals[("max", "fall")][1] == pytest.approx((0.010 + 0.5 * 0.120 + 2.0 * 0.0015) * 1e-9, abs=1e-15)
    assert fanout1.arrivals[("min", "fall")] == fanout1.arrivals[("max", "fall")]
    # Four A_N pins, and 1 fF from set_load beside one pin
    assert fanout4.arrivals[("max", "rise")][1] == pytest.approx((0.020 + 0.015 + 4 * 0.0025) * 1e-9, abs=1e-15)
    assert load.arrivals[("max", "rise")][1] == pytest.approx((0.020 + 0.015 + 0.001 + 0.0025) * 1e-9, abs=1e-15)
    # Stage 2 (A_N falls, Y falls) sees stage 1's fall_transition = 0.008 + 0.1 slew + 1.5 C.
    slew = 0.008 + 0.1 * 0.050 + 1.5 * 0.0025
    assert fanout1.slews[("max", "rise")][1] == pytest.approx(slew * 1e-9, abs=1e-15)
    delay = 0.040 + 0.2 * slew + 1.2 * 0.004
    assert fanout1.arrivals[("max", "rise")][2] - fanout1.arrivals[("max", "rise")][1] == pytest.approx(delay * 1e-9, abs=1e-15)


def test_when_group_of_the_tied_state_is_timed(tmp_path):
    timing = sta.sta_timing(WHEN, spice_stand_in(WHEN), tmp_path)
    path = timing.results["fanout1"]
    stages = build_paths(library_arcs(WHEN))[0].stages
    delays = np.diff(path.arrivals[("max", "rise")]) * 1e9
    expected = {("A", "!B"): 0.111, ("A", "B"): 0.122}
    for stage, delay in zip(stages, delays):
        if stage.cell == "sg13g2_xnor2_1" and stage.pin == "A":
            assert delay == pytest.approx(expected[(stage.pin, stage.when)], abs=1e-6)
        assert delay < 0.9


def _fake_output(monkeypatch, change):
    real = sta.run_sta
    monkeypatch.setattr(sta, "run_sta", lambda setup, where: change(real(setup, where)))


def test_missing_report_names_path_and_corner(tmp_path, monkeypatch):
    _fake_output(monkeypatch, lambda text: text.split("isochron report max fall")[0] + "isochron end\n")
    with pytest.raises(PathError, match=r"path fanout1 at tt_1p20V_25C .*no max delay report for the fall start"):
        sta.sta_timing(LINEAR, spice_stand_in(LINEAR), tmp_path)


def test_unread_line_names_path_and_corner(tmp_path, monkeypatch):
    _fake_output(monkeypatch, lambda text: text.replace("data arrival time", "data arrival time (estimated)", 1))
    with pytest.raises(PathError, match=r"path fanout1 at tt_1p20V_25C .*cannot be read: .*estimated"):
        sta.sta_timing(LINEAR, spice_stand_in(LINEAR), tmp_path)


def test_no_path_found_names_path_and_corner(tmp_path, monkeypatch):
    _fake_output(monkeypatch, lambda text: "isochron report max rise\nNo paths found.\nisochron end\n")
    with pytest.raises(PathError, match=r"path fanout1 at tt_1p20V_25C .*max delay, rise start: OpenSTA found no path"):
        sta.sta_timing(LINEAR, spice_stand_in(LINEAR), tmp_path)


def test_swapped_edge_in_the_report_fails(tmp_path, monkeypatch):
    _fake_output(monkeypatch, lambda text: text.replace("v s1/Y", "^ s1/Y", 1))
    with pytest.raises(PathError, match=r"path fanout1 at tt_1p20V_25C .*s1/Y with edge \^"):
        sta.sta_timing(LINEAR, spice_stand_in(LINEAR), tmp_path)


def test_opensta_warning_names_path_and_corner(tmp_path):
    text = open(LINEAR).read()
    start = text.index("        rise_transition")
    end = text.index("        cell_fall", start)
    (tmp_path / "warning.lib").write_text(text[:start] + text[end:])
    with pytest.raises(PathError, match=r"path fanout1 at tt_1p20V_25C \(warning.lib\): OpenSTA says 'Warning"):
        sta.sta_timing(tmp_path / "warning.lib", spice_stand_in(LINEAR), tmp_path)


def test_other_paths_than_the_ngspice_run_are_refused(tmp_path):
    with pytest.raises(PathError, match="build other paths"):
        sta.sta_timing(WHEN, spice_stand_in(LINEAR), tmp_path)


# ngspice

@pytest.fixture(scope="module")
def setting():
    kit = find_kit()
    corner = load_corners("corners.toml", kit)[CORNER]
    found = library_arcs(REFERENCE)
    return kit, corner, read_header(kit.typ_liberty), found, build_paths(found)


def test_failed_deck_names_path_and_corner(setting, tmp_path, monkeypatch):
    kit, corner, header, found, paths = setting
    bench = Bench(kit, tmp_path, None, "test")
    monkeypatch.setattr(simulate, "spice_loads", lambda path: "xbroken in out vdd vss nokit_inv")
    with pytest.raises(PathError, match=r"path fanout1 at tt_1p20V_25C: ngspice cannot load the deck: .*nokit_inv"):
        simulate.run_path(bench, kit, corner, header, paths[0], found.name)


def test_failed_run_names_path_and_corner(setting, tmp_path, monkeypatch):
    kit, corner, header, found, paths = setting
    bench = Bench(kit, tmp_path, None, "test")

    def fail(*arguments):
        raise SpiceError("ngspice failed on 'tran': timestep too small")
    monkeypatch.setattr(bench, "simulate", fail)
    with pytest.raises(PathError, match=r"path load at tt_1p20V_25C: ngspice run failed: .*timestep too small"):
        simulate.run_path(bench, kit, corner, header, paths[2], found.name)


def test_edge_that_does_not_cross_names_path_and_corner(setting, tmp_path, monkeypatch):
    kit, corner, header, found, paths = setting
    bench = Bench(kit, tmp_path, None, "test")
    monkeypatch.setattr(simulate, "WINDOW_DOUBLINGS", 1)
    monkeypatch.setattr(simulate, "first_window", lambda path, arrival=None: 20e-12)
    with pytest.raises(PathError, match=r"path fanout1 at tt_1p20V_25C, rise start: .*has not completed .* after 1 doublings"):
        simulate.run_path(bench, kit, corner, header, paths[0], found.name)


def test_inverter_chain_input_is_the_driver_edge_end_to_end(setting, tmp_path):
    kit, corner, header, found, paths = setting
    path = [found_path for found_path in paths if found_path.name == "inv_fanout4_50ps"][0]
    bench = Bench(kit, tmp_path / "run", None, "test")
    measured = simulate.run_path(bench, kit, corner, header, path, found.name, ("rise",))
    times, volts = bench.session.vector("time"), bench.session.vector("in")
    direct = _direct_slew(times, volts, corner.vdd, simulate.START, times[-1])
    assert measured.input_slew["rise"] == pytest.approx(direct, rel=0.005, abs=0)
    assert measured.input_slew["rise"] == pytest.approx(50e-12, rel=0.01, abs=0)
    assert len(measured.arrivals["rise"]) == 7 and all(later > earlier for earlier, later in
                                                       zip(measured.arrivals["rise"], measured.arrivals["rise"][1:]))


def test_first_window_follows_the_opensta_arrival_and_else_the_path_size():
    path = build_paths(library_arcs(LINEAR))[0]
    assert simulate.first_window(path, 3e-9) == pytest.approx(200e-12 + 1.3 * 3e-9, rel=1e-12, abs=0)
    assert simulate.first_window(path) == pytest.approx(200e-12 + 100e-12 * len(path.stages), rel=1e-12, abs=0)


@pytest.mark.parametrize("arrival", [0.0, -1e-12, float("nan"), float("inf")])
def test_window_from_an_arrival_that_is_not_a_positive_time_fails(arrival):
    path = build_paths(library_arcs(LINEAR))[0]
    with pytest.raises(PathError, match="path fanout1: an arrival of .* gives no window"):
        simulate.first_window(path, arrival)


@pytest.mark.parametrize("rise_last", [True, False])
def test_window_arrival_is_the_latest_last_stage_arrival(monkeypatch, rise_last):
    from isochron.paths import gate
    late, early = [0.0, 1e-9, 3e-9], [0.0, 2e-9, 2.5e-9]
    given = {}

    def stand_in_sta(library, spice, build):
        given.update({path.name: spice.results[path.name].input_slew for path in spice.paths})
        rise, fall = (late, early) if rise_last else (early, late)
        return sta.StaTiming(spice.corner, library, {path.name: sta.StaPath(
            path.name, {("max", "rise"): rise, ("max", "fall"): fall, ("min", "rise"): [0.0, 0.5e-9, 1e-9]})
            for path in spice.paths})
    monkeypatch.setattr(gate, "sta_timing", stand_in_sta)
    found = gate.window_arrivals(CORNER, LINEAR)
    assert found == {name: 3e-9 for name in given}
    assert all(slews == {start: gate.WINDOW_SLEW for start in slews} for slews in given.values())


def _direct_slew(times, volts, vdd, begin, end):
    """20-80 % time of the rising edge between begin and end, read with np.interp on its 10-90 % part."""
    inside = (times >= begin) & (times <= end)
    times, volts = times[inside], volts[inside]
    high = int(np.argmax(volts >= 0.9 * vdd))
    low = int(np.nonzero(volts[:high] <= 0.1 * vdd)[0][-1])
    assert np.all(np.diff(volts[low:high + 1]) > 0)
    return float(np.diff(np.interp([0.2 * vdd, 0.8 * vdd], volts[low:high + 1], times[low:high + 1]))[0])


def test_fanout1_chain_end_to_end(setting, tmp_path, monkeypatch):
    kit, corner, header, found, paths = setting
    bench = Bench(kit, tmp_path / "run", None, "test")
    measured = simulate.run_path(bench, kit, corner, header, paths[0], found.name)

    # the fall start is the last run; its edge is read mirrored
    times, volts = bench.session.vector("time"), bench.session.vector("in")
    direct = _direct_slew(times, corner.vdd - volts, corner.vdd, simulate.START, times[-1])
    assert measured.input_slew["fall"] == pytest.approx(direct, rel=0.005, abs=0)
    assert 5e-12 < measured.input_slew["fall"] < 50e-12
    assert measured.runs == 2

    spice = SpiceTiming(CORNER, corner.vdd, found.name, paths[:1], {"fanout1": measured})
    monkeypatch.setattr(sta, "build_paths", lambda arcs: build_paths(arcs)[:1])
    timed = sta.sta_timing(REFERENCE, spice, tmp_path)
    result = summary(spice, timed)

    # Each stage of the best estimate, the library with its ranges at the written values, stays
    # within 25 %. The ranges bound on purpose, so a stage of the library as written may not.
    point = tmp_path / "point.lib"
    point.write_text(point_text(open(REFERENCE).read(), REFERENCE))
    best = summary(spice, sta.sta_timing(point, spice, tmp_path / "point"))
    for timing in best["paths"][0]["timings"]:
        for stage in timing["stages"]:
            assert abs(stage["error"]) < 0.25, stage

    assert [(row["name"], len(row["timings"])) for row in result["paths"]] == [("fanout1", 4)]
    estimate = {(timing["analysis"], timing["start"]): timing["sta"] for timing in best["paths"][0]["timings"]}
    for timing in result["paths"][0]["timings"]:
        assert timing["spice"] == pytest.approx(sum(stage["spice"] for stage in timing["stages"]), rel=1e-9, abs=0)
        assert abs(timing["error"]) < 0.25
        # Max analysis reads no shorter than the best estimate, and min analysis no longer.
        if timing["analysis"] == "max":
            assert timing["sta"] >= estimate[("max", timing["start"])]
        else:
            assert timing["sta"] <= estimate[("max", timing["start"])]

    text = json.dumps(result | {"command": "isochron paths", "seconds": 1.0})
    (tmp_path / "tt.json").write_text(text)
    assert main(["paths-report", "--json", str(tmp_path / "tt.json"), "--out", str(tmp_path / "paths.md")]) == 0
    written = (tmp_path / "paths.md").read_text()
    assert "Generated by `isochron paths-report" in written
    assert f"{result['worst']['error'] * 100:+.2f} %" in written


def test_paths_command_fails_on_a_missing_library(tmp_path, capsys):
    assert main(["paths", "--corner", CORNER, "--lib", str(tmp_path / "nokit.lib")]) == 2
    assert "nokit.lib: no such Liberty file" in capsys.readouterr().err


def test_report_refuses_a_result_whose_worst_does_not_follow(tmp_path):
    result = {"corner": CORNER, "library": LINEAR, "bound": 0.1, "command": "isochron paths", "commit": "x",
              "passed": True, "worst": {"error": 0.05}, "allowance": [],
              "paths": [{"name": "fanout1", "timings": [{"analysis": "max", "start": "rise", "sta": 1.2, "spice": 1.0}]}]}
    (tmp_path / "bad.json").write_text(json.dumps(result))
    with pytest.raises(PathError, match="does not follow"):
        report._load(tmp_path / "bad.json")


def test_one_group_a_pin_and_sense_is_timed():
    def arc(pin, when, sense):
        return Arc("sg13g2_a221oi_1", pin, "Y", when, (), sense, (), ("Y",))
    first, second = arc("A1", "A2&!B1&!B2&!C1", "negative_unate"), arc("A1", "A2&B1&!B2&!C1", "negative_unate")
    other = arc("B1", "!A1&!A2&B2&!C1", "negative_unate")

    assert path_arcs([first, second, other]) == [first, other]
    assert path_arcs([second, first, other]) == [second, other]


def test_slew_of_a_group_disabled_by_case_analysis_does_not_reach_the_next_stage(tmp_path):
    # The !B group and the default of xnor2 A get slow transitions; the stage tied to B=1 must
    # still hand on the 20 ps of its own group in both analyses.
    text = open(WHEN).read()
    negative = text.index('when : "!B";')
    positive = text.index("timing () {", negative)
    default = text.index("timing_sense : non_unate;", positive)
    end = text.index('related_pin : "B";', default)
    text = (text[:negative] + text[negative:positive].replace('"0.02, 0.02"', '"0.2, 0.2"') + text[positive:default]
            + text[default:end].replace('"0.02, 0.02"', '"0.5, 0.5"') + text[end:])
    (tmp_path / "slow_groups.lib").write_text(text)
    library = tmp_path / "slow_groups.lib"

    timing = sta.sta_timing(library, spice_stand_in(library), tmp_path)
    stages = build_paths(library_arcs(library))[0].stages
    path = timing.results["fanout1"]
    checked = 0
    for index, stage in enumerate(stages, 1):
        if stage.cell == "sg13g2_xnor2_1" and stage.pin == "A" and stage.when == "B":
            for key in path.slews:
                assert path.slews[key][index] == pytest.approx(0.020e-9, rel=0, abs=1e-15), key
                checked += 1
    assert checked >= 4


def test_a_lone_group_beside_when_groups_of_other_pins_is_timed(tmp_path):
    # OpenSTA 3.1.0 marks the only group of A0 as a conditional default because S has when groups.
    from isochron.corners import Corner
    from isochron.liberty.writer import CellModel, Pin, Timing, library_text

    grid = ((0.01e-9, 1e-9), (1e-15, 301e-15))

    def flat(delay, transition=0.02e-9):
        return {"cell_rise": [[delay] * 2] * 2, "rise_transition": [[transition] * 2] * 2,
                "cell_fall": [[delay] * 2] * 2, "fall_transition": [[transition] * 2] * 2}

    def pin(name):
        return Pin(name, "input", rise_capacitance=2e-15, fall_capacitance=2e-15, rise_range=(2e-15, 2e-15),
                   fall_range=(2e-15, 2e-15))

    inverter = CellModel("sg13g2_inv_1", 5.4432, [pin("A"), Pin("Y", "output", "!(A)", max_capacitance=301e-15,
                                                                timings=[Timing("A", "negative_unate", None, flat(0.011e-9))])],
                         *grid)
    timings = [Timing("A0", "positive_unate", None, flat(0.031e-9)), Timing("A1", "positive_unate", None, flat(0.032e-9)),
               Timing("S", "positive_unate", "!A0&A1", flat(0.041e-9)),
               Timing("S", "negative_unate", "A0&!A1", flat(0.042e-9)), Timing("S", "non_unate", None, flat(0.5e-9))]
    mux = CellModel("sg13g2_mux2_1", 18.1440, [pin("A0"), pin("A1"), pin("S"),
                                                Pin("X", "output", "(A0&!S)|(A1&S)", max_capacitance=301e-15,
                                                    timings=timings)], *grid)
    library = tmp_path / "lone.lib"
    corner = Corner("tt_1p20V_25C", "mos_tt", 1.2, 25.0, "nominal", "new")
    library.write_text(library_text("lone", read_header(find_kit().typ_liberty), corner, [inverter, mux], "test case"))

    timing = sta.sta_timing(library, spice_stand_in(library), tmp_path)
    stages = build_paths(library_arcs(library))[0].stages
    delays = np.diff(timing.results["fanout1"].arrivals[("max", "rise")]) * 1e9
    expected = {"A0": 0.031, "A1": 0.032}
    found = [stage.pin for stage in stages if stage.cell == "sg13g2_mux2_1"]
    assert set(found) == {"A0", "A1", "S"}
    for stage, delay in zip(stages, delays):
        if stage.cell == "sg13g2_mux2_1" and stage.pin in expected:
            assert delay == pytest.approx(expected[stage.pin], abs=1e-6)


def _buffer_library(tmp_path, max_load):
    """An inv_1 and a toy buffer whose delay is 50 ps + 0.1 ns/pF, exact on its 2 x 2 tables."""
    from isochron.corners import Corner
    from isochron.liberty.writer import CellModel, Pin, Timing, library_text

    def tables(loads, base, slope):
        values = [[base + slope * load / 1e-12 for load in loads]] * 2
        return {"cell_rise": values, "rise_transition": values, "cell_fall": values, "fall_transition": values}

    def pin(name):
        return Pin(name, "input", rise_capacitance=2e-15, fall_capacitance=2e-15, rise_range=(2e-15, 2e-15),
                   fall_range=(2e-15, 2e-15))

    small = (1e-15, 300e-15)
    large = (1e-15, max_load)
    inverter = CellModel("sg13g2_inv_1", 5.4432, [pin("A"), Pin("Y", "output", "!(A)", max_capacitance=small[-1],
                                                                timings=[Timing("A", "negative_unate", None,
                                                                                tables(small, 0.011e-9, 0.0))])],
                         (0.01e-9, 5e-9), small)
    buffer = CellModel("sg13g2_buf_8", 23.5872, [pin("A"), Pin("X", "output", "A", max_capacitance=max_load,
                                                               timings=[Timing("A", "positive_unate", None,
                                                                               tables(large, 0.05e-9, 0.1e-9))])],
                       (0.01e-9, 5e-9), large)
    library = tmp_path / f"buffer_{max_load * 1e15:g}.lib"
    corner = Corner("tt_1p20V_25C", "mos_tt", 1.2, 25.0, "nominal", "new")
    library.write_text(library_text("buffer", read_header(find_kit().typ_liberty), corner, [inverter, buffer], "test case"))
    return library


@pytest.mark.parametrize("max_load, large", [(300.2e-15, False), (301e-15, True), (2.4e-12, True)])
def test_a_cell_that_drives_past_300_ff_gets_the_large_load_path(tmp_path, max_load, large):
    paths = build_paths(library_arcs(_buffer_library(tmp_path, max_load)))

    names = [path.name for path in paths]
    chains = ["inv_fanout4_50ps", "inv_fanout4_400ps"]
    assert names == ["fanout1", "fanout4", "load"] + (["large"] if large else []) + chains
    if large:
        path = paths[names.index("large")]
        loaded = [(stage.cell, load) for stage, load in zip(path.stages, path.loads) if load > 0]
        assert loaded == [("sg13g2_buf_8", pytest.approx(max_load, rel=1e-4, abs=0))]
        assert {edge for start in EDGES for stage, edge in zip(path.stages, path.edges(start))
                if stage.cell == "sg13g2_buf_8"} == set(EDGES)


def test_large_load_stage_delay_is_the_table_value_by_hand(tmp_path):
    library = _buffer_library(tmp_path, 2.4e-12)
    timing = sta.sta_timing(library, spice_stand_in(library), tmp_path)
    path = [found for found in build_paths(library_arcs(library)) if found.name == "large"][0]
    arrivals = timing.results["large"].arrivals[("max", "rise")]
    index = [stage.cell for stage in path.stages].index("sg13g2_buf_8")

    # 50 ps + 0.1 ns/pF x (2.4 pF + the next inverter's 2 fF)
    assert arrivals[index + 1] - arrivals[index] == pytest.approx((0.05 + 0.1 * 2.402) * 1e-9, abs=1e-15)


@pytest.mark.parametrize("old, new, words", [("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, nanofarad);",
                                              "capacitive_load_unit"),
                                             ("max_capacitance : 2.4;", 'max_capacitance : "big";', "not a number")])
def test_garbled_load_unit_or_max_capacitance_fails(tmp_path, old, new, words):
    library = _buffer_library(tmp_path, 2.4e-12)
    text = library.read_text()
    assert old in text
    library.write_text(text.replace(old, new))

    with pytest.raises(PathError, match=words):
        library_arcs(library)


# Enable path

def _enable_path(library):
    return [path for path in build_paths(library_arcs(library)) if path.name == "enable"][0]


def _ebufn_text():
    """The hand-made ebufn_2 cell of paths_when.lib, and the text before and after it."""
    text = open(WHEN).read()
    start = text.index("  cell (sg13g2_ebufn_2)")
    end = text.rindex("}")
    return text[:start], text[start:end], text[end:]


def _with_ebufn(tmp_path, change):
    before, cell, after = _ebufn_text()
    library = tmp_path / "enable_case.lib"
    library.write_text(before + change(cell) + after)
    return library


def _group(cell, timing_type):
    """Start and end of the timing group of a type in a cell's text."""
    start = cell.rindex("      timing () {", 0, cell.index(f"timing_type : {timing_type};"))
    end = cell.index("\n      }\n", start) + len("\n      }\n")
    return start, end


def test_enable_path_has_one_start_and_ties_for_both_output_edges():
    found = library_arcs(WHEN)
    path = _enable_path(WHEN)

    assert [path.name for path in build_paths(found)] == ["fanout1", "fanout4", "load", "enable", "inv_fanout4_50ps",
                                                           "inv_fanout4_400ps"]
    assert path.starts == ("rise",)
    assert [stage.label for stage in path.stages] == [
        "sg13g2_inv_1 A->Y", "sg13g2_ebufn_2 TE_B->Z enable [A=1]", "sg13g2_inv_1 A->Y",
        "sg13g2_ebufn_2 TE_B->Z enable [A=0]", "sg13g2_inv_1 A->Y"]
    assert path.tail.cell == "sg13g2_inv_1" and path.fanout == 1 and not any(path.loads)
    assert path.edges("rise") == ["rise", "fall", "rise", "fall", "fall", "rise"]
    enables = [stage for stage in path.stages if stage.enables]
    assert [(stage.enabling_edge, stage.enabled_edge) for stage in enables] == [("fall", "rise"), ("fall", "fall")]
    with pytest.raises(PathError, match="path enable has no fall start"):
        path.edges("fall")

    assert not any("three_state_enable" in reason for _, reason in found.skipped)
    assert [label for label, reason in found.skipped if "three_state_disable" in reason] == ["sg13g2_ebufn_2 TE_B->Z"]
    assert found.disabled == (("sg13g2_ebufn_2", "TE_B", "Z"),)


def test_library_without_enable_group_builds_no_enable_path():
    assert "enable" not in [path.name for path in build_paths(library_arcs(LINEAR))]
    assert all(path.starts == EDGES for path in build_paths(library_arcs(LINEAR)))


def test_enable_edges_come_from_the_functions_not_the_name(tmp_path):
    # An inverting buffer enabled by a high EN: EN rises to enable, Z rises with A low.
    def change(cell):
        cell = cell.replace("sg13g2_ebufn_2", "tbufi").replace("TE_B", "EN")
        cell = cell.replace('function : "A";', 'function : "!A";').replace('three_state : "EN";', 'three_state : "!EN";')
        for timing_type in ("combinational", "three_state_enable", "three_state_disable"):
            start, end = _group(cell, timing_type)
            flipped = cell[start:end].replace("positive_unate", "other").replace("negative_unate", "positive_unate")
            cell = cell[:start] + flipped.replace("other", "negative_unate") + cell[end:]
        return cell
    path = _enable_path(_with_ebufn(tmp_path, change))

    assert path.starts == ("fall",)
    assert [stage.label for stage in path.stages] == [
        "sg13g2_inv_1 A->Y", "tbufi EN->Z enable [A=0]", "tbufi EN->Z enable [A=1]", "sg13g2_inv_1 A->Y"]
    assert path.edges("fall") == ["fall", "rise", "rise", "fall", "rise"]


@pytest.mark.parametrize("change, words", [
    (lambda cell: cell.replace('three_state : "TE_B";', 'three_state : "TE_B|!TE_B";'),
     r"cell sg13g2_ebufn_2 pin Z related_pin TE_B: three_state 'TE_B\|!TE_B' is never false"),
    (lambda cell: cell.replace('related_pin : "TE_B";\n        timing_sense : negative_unate;\n'
                               '        timing_type : three_state_enable;',
                               'related_pin : "A";\n        timing_sense : negative_unate;\n'
                               '        timing_type : three_state_enable;'),
     r"cell sg13g2_ebufn_2 pin Z related_pin A: three_state 'TE_B' does not read A"),
    (lambda cell: cell.replace("timing_sense : negative_unate;\n        timing_type : three_state_enable;",
                               "timing_sense : positive_unate;\n        timing_type : three_state_enable;"),
     r"cell sg13g2_ebufn_2 pin Z related_pin TE_B: no side state lets TE_B enable the output on a rise edge")])
def test_enable_group_that_cannot_enable_fails(tmp_path, change, words):
    # The data group would fail first on a three_state that is never false, so it goes.
    def without_data_group(cell):
        start, end = _group(cell, "combinational")
        changed = change(cell[:start] + cell[end:])
        assert changed != cell[:start] + cell[end:]
        return changed
    library = _with_ebufn(tmp_path, without_data_group)

    with pytest.raises(PathError, match=words):
        library_arcs(library)


@pytest.mark.parametrize("library, rise, fall", [
    # Flat tables, cell_rise 0.905 and cell_fall 0.906
    (WHEN, 0.905, 0.906),
    # cell_rise = 0.9 + 0.2 slew + 1.0 C and cell_fall = 0.95 + 0.1 slew + 2.0 C. The slew is the inverter's
    # 20 ps, and C is the next inverter's 3 fF and Z's own rise (4 fF) or fall (6 fF) capacitance.
    (ENABLE, 0.9 + 0.2 * 0.020 + 1.0 * (0.003 + 0.004), 0.95 + 0.1 * 0.020 + 2.0 * (0.003 + 0.006))])
def test_enable_stage_delay_is_the_table_value_by_hand(tmp_path, library, rise, fall):
    timing = sta.sta_timing(library, spice_stand_in(library), tmp_path)
    arrivals = timing.results["enable"].arrivals

    # The cases' ranges are single points, so min analysis reads the same tables and loads.
    assert set(arrivals) == {("max", "rise"), ("min", "rise")}
    assert arrivals[("min", "rise")] == pytest.approx(arrivals[("max", "rise")], abs=1e-15)
    delays = np.diff(arrivals[("max", "rise")])
    assert delays[0] == pytest.approx(0.012e-9, abs=1e-15)
    assert delays[1] == pytest.approx(rise * 1e-9, abs=1e-15)
    assert delays[3] == pytest.approx(fall * 1e-9, abs=1e-15)


def _fake_enable_output(monkeypatch, change):
    real = sta.run_sta
    monkeypatch.setattr(sta, "run_sta",
                        lambda setup, where: change(real(setup, where)) if "path enable " in where else real(setup, where))


def test_enable_report_with_a_start_that_was_not_asked_for_fails(tmp_path, monkeypatch):
    def add_fall(text):
        section = text[text.index("isochron report max rise"):text.index("isochron report min rise")]
        return text.replace("isochron end", section.replace("max rise", "max fall") + "isochron end")
    _fake_enable_output(monkeypatch, add_fall)
    with pytest.raises(PathError, match=r"path enable at tt_1p20V_25C .*reports that were not asked for: "
                                        r"\[\('max', 'fall'\)\]"):
        sta.sta_timing(WHEN, spice_stand_in(WHEN), tmp_path)


def test_enable_report_without_its_one_start_fails(tmp_path, monkeypatch):
    _fake_enable_output(monkeypatch, lambda text: text.replace("isochron report max rise", "isochron report max fall"))
    with pytest.raises(PathError, match=r"path enable at tt_1p20V_25C .*no max delay report for the rise start"):
        sta.sta_timing(WHEN, spice_stand_in(WHEN), tmp_path)


def test_enable_output_edge_is_named_at_every_through_pin(tmp_path):
    path = _enable_path(WHEN)
    text = sta.setup_text(WHEN, path, tmp_path / "enable.v", {"rise": 50e-12})

    assert "set routes {rise {s1/Y fall s2/Z rise s3/Y fall s4/Z fall s5/Y rise}}" in text
    assert "set slews {rise 0.05}" in text
    with pytest.raises(PathError, match="path enable: no input slew of the rise start"):
        sta.setup_text(WHEN, path, tmp_path / "enable.v", {"fall": 50e-12})


def test_disable_arc_missing_from_the_disabled_list_fails(tmp_path, monkeypatch):
    real = sta.library_arcs
    monkeypatch.setattr(sta, "library_arcs", lambda library: dataclasses.replace(real(library), disabled=()))
    with pytest.raises(PathError, match="three-state disable arc sg13g2_ebufn_2 TE_B Z is not among the disabled"):
        sta.sta_timing(WHEN, spice_stand_in(WHEN), tmp_path)


def test_enable_path_end_to_end_in_ngspice(setting, tmp_path):
    kit, corner, header, _, _ = setting
    found = library_arcs(WHEN)
    path = _enable_path(WHEN)
    bench = Bench(kit, tmp_path / "run", None, "test")

    with pytest.raises(PathError, match="path enable at tt_1p20V_25C: no fall start"):
        simulate.run_path(bench, kit, corner, header, path, found.name, ("fall",))
    measured = simulate.run_path(bench, kit, corner, header, path, found.name)
    assert measured.runs == 1
    assert set(measured.arrivals) == set(measured.input_slew) == {"rise"}

    # Z rises at n2 and falls at n4, so they are held at 0 V and at VDD until the ramp starts.
    deck = bench.deck_text
    assert deck.count(SWITCH_MODEL) == 1
    assert f"rpull_n2 n2 pullsw_n2 {ENABLE_PULL:.6e}" in deck and f"rpull_n4 n4 pullsw_n4 {ENABLE_PULL:.6e}" in deck
    assert f"vpullrail_n2 pullrail_n2 0 {0.0:.6e}" in deck
    assert f"vpullrail_n4 pullrail_n4 0 {corner.vdd:.6e}" in deck
    assert deck.count(f"{simulate.START:.6e} 1.000000e+00") == 2
    assert "pull" not in simulate.spice_pulls(build_paths(found)[0], corner.vdd)

    times = bench.session.vector("time")
    rising, falling = bench.session.vector("n2"), bench.session.vector("n4")
    begin = times <= simulate.START
    assert np.max(np.abs(rising[begin])) < 5e-3
    assert np.max(np.abs(falling[begin] - corner.vdd)) < 5e-3
    assert rising[-1] > 0.99 * corner.vdd and falling[-1] < 0.01 * corner.vdd


def test_gate_compares_the_one_start_of_the_enable_path():
    path = _enable_path(WHEN)
    arrivals = [0.0, 30e-12, 75e-12, 110e-12, 170e-12, 200e-12]
    slews = [20e-12] * len(arrivals)
    spice = SpiceTiming(CORNER, 1.2, "paths_when", [path],
                        {"enable": SpicePath("enable", {"rise": 20e-12}, {"rise": arrivals}, {"rise": slews}, 1e-9, 1,
                                             1.0)})
    timed = sta.StaTiming(CORNER, WHEN, {"enable": sta.StaPath("enable", {("max", "rise"): [1.05 * t for t in arrivals]},
                                                                 {("max", "rise"): slews})})
    result = summary(spice, timed)

    assert [(timing["analysis"], timing["start"]) for timing in result["paths"][0]["timings"]] == [("max", "rise")]
    assert result["worst"]["error"] == pytest.approx(0.05)


def _enable_result():
    stage = {"spice": 40e-12, "sta": 42e-12, "error": 0.05}
    inverter = {"cell": "sg13g2_inv_1", "pin": "A", "output": "Y", "when": None, "side": {}, "sense": "negative_unate"}
    enable = {"cell": "sg13g2_ebufn_2", "pin": "TE_B", "output": "Z", "when": None, "side": {"A": 1},
              "sense": "negative_unate", "enable": {"input": "fall", "output": "rise"}}
    row = {"name": "enable", "description": _enable_path(WHEN).description(), "fanout": 1, "loads": [0.0, 0.0],
           "stages": [inverter, enable], "tail": inverter,
           "timings": [{"analysis": analysis, "start": "rise", "input_slew": 17e-12, "spice": 80e-12, "sta": 84e-12,
                        "error": 0.05, "stages": [stage, stage]} for analysis in ("max", "min")]}
    return {"corner": CORNER, "library": WHEN, "bound": 0.1, "command": "isochron paths", "commit": "x",
            "ngspice": "ngspice-45", "opensta": "3.1.0", "seconds": 1.0, "passed": True,
            "allowance": [{"path": "enable", "analysis": "min", "start": "rise", "error": 0.05}],
            "worst": {"path": "enable", "analysis": "max", "start": "rise", "error": 0.05}, "paths": [row],
            "skipped": [["sg13g2_ebufn_2 TE_B->Z", "three_state_disable: the output floats in ngspice, so no path "
                                                   "crosses it"]]}


def test_report_shows_the_one_start_of_the_enable_path_and_why(tmp_path):
    (tmp_path / "tt.json").write_text(json.dumps(_enable_result()))
    assert main(["paths-report", "--json", str(tmp_path / "tt.json"), "--out", str(tmp_path / "paths.md")]) == 0
    written = (tmp_path / "paths.md").read_text()

    assert "| enable | max | rise | 17.00 | 84.00 | 80.00 | +5.00 % |" in written
    assert "It has the rise start only. That start gives every enable stage a falling TE_B" in written
    assert "| stage | cell | arc | side pins | load (fF) | rise start ngspice (ps) | error |\n" in written
    assert "fall start ngspice" not in written
    assert "| 2 | sg13g2_ebufn_2 | TE_B->Z enable, TE_B falling, Z rising | A=1 | - | 40.00 | +5.00 % |" in written
    assert "- sg13g2_ebufn_2 TE_B->Z: three_state_disable" in written


@pytest.mark.parametrize("analysis", ["max", "min"])
def test_report_refuses_a_path_without_a_figure_of_either_analysis(tmp_path, analysis):
    result = _enable_result()
    result["paths"][0]["timings"] = [timing for timing in result["paths"][0]["timings"]
                                     if timing["analysis"] != analysis]
    result["allowance"] = [row for row in result["allowance"] if row["analysis"] != analysis]
    (tmp_path / "bad.json").write_text(json.dumps(result))
    with pytest.raises(PathError, match=f"path enable has no {analysis} delay figure"):
        report._load(tmp_path / "bad.json")


def test_report_refuses_an_allowance_that_does_not_follow(tmp_path):
    result = _enable_result()
    result["allowance"] = []
    (tmp_path / "bad.json").write_text(json.dumps(result))
    with pytest.raises(PathError, match="past the allowance do not follow"):
        report._load(tmp_path / "bad.json")


def test_report_gives_both_analyses_and_marks_a_path_past_the_allowance(tmp_path):
    (tmp_path / "tt.json").write_text(json.dumps(_enable_result()))
    assert main(["paths-report", "--json", str(tmp_path / "tt.json"), "--out", str(tmp_path / "paths.md")]) == 0
    written = (tmp_path / "paths.md").read_text()
    assert f"| {CORNER} | enable | +5.00 %, rise | +5.00 %, rise (past) |" in written
