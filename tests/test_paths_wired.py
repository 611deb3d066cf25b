import pytest

from isochron.corners import load_corners
from isochron.kit import find_kit
from isochron.paths import sta
from isochron.paths.library import library_arcs
from isochron.paths.netlist import WIRES, build_paths, far_net, spice_instances, spice_loads, verilog
from isochron.paths.simulate import SpicePath, SpiceTiming, circuit
from isochron.wires.check import SEGMENTS
from isochron.wires.layers import corner_layers
from isochron.wires.pi import elmore, pi_model

LINEAR = "tests/cases/paths_linear.lib"
REFERENCE = "lib/reference/tt_1p20V_25C.lib"
CORNER = "tt_1p20V_25C"


@pytest.fixture(scope="module")
def layers():
    kit = find_kit()
    return corner_layers(kit, load_corners("corners.toml", kit)[CORNER])


def wired(library, layers):
    paths = build_paths(library_arcs(library), layers)
    return [path for path in paths if path.wires]


def test_two_routes_of_one_circuit(layers):
    pi_path, spef_path = wired(LINEAR, layers)
    assert (pi_path.name, pi_path.route, spef_path.name, spef_path.route) == ("wired_pi", "pi", "wired_spef", "spef")
    assert circuit(pi_path) == circuit(spef_path)
    assert [(index, wire.layer, wire.length) for index, wire in pi_path.wires] == list(WIRES)
    assert "wired" not in [path.name for path in build_paths(library_arcs(LINEAR))]


def test_longest_wire_is_behind_the_strongest_cell(layers):
    path = wired(REFERENCE, layers)[0]
    longest = max(path.wires, key=lambda entry: entry[1].length)[0]
    assert path.stages[longest - 1].cell == "sg13g2_buf_8"
    assert {stage.cell for index, stage in enumerate(path.stages, 1) if index != longest} == {"sg13g2_inv_1"}
    assert [stage.cell for stage in wired(LINEAR, layers)[0].stages] == ["sg13g2_inv_1"] * len(path.stages)


def test_next_stage_sits_at_the_far_end_in_ngspice_only(layers):
    path = wired(REFERENCE, layers)[0]
    kit = find_kit()
    netlist = spice_instances(kit, path).splitlines()
    loads = spice_loads(path)
    for index, wire in path.wires:
        reader = next(line for line in netlist if line.startswith(f"xs{index + 1} "))
        assert far_net(index) in reader.split() and f"n{index}" not in reader.split()
        driver = next(line for line in netlist if line.startswith(f"xs{index} "))
        assert f"n{index}" in driver.split()
        shunts = [float(line.split()[-1]) for line in loads.splitlines() if line.startswith(f"cw_wire{index}_")]
        series = [float(line.split()[-1]) for line in loads.splitlines() if line.startswith(f"rw_wire{index}_")]
        assert len(series) == SEGMENTS
        assert sum(shunts) == pytest.approx(wire.capacitance, rel=1e-5, abs=0)
        assert sum(series) == pytest.approx(wire.resistance, rel=1e-5, abs=0)
    # OpenSTA's netlist keeps one net from driver to reader, which the parasitics annotate.
    assert ".A(n4)" in verilog(path) and "_far" not in verilog(path)


def test_pi_of_each_wire_holds_its_load_pin_by_hand(layers):
    found = library_arcs(REFERENCE)
    path = wired(REFERENCE, layers)[0]
    rows = sta.pi_models(path, found, ("max",))
    assert [row[1] for row in rows] == [f"s{index}/{path.stages[index - 1].output}" for index, _ in path.wires]
    index, wire = path.wires[3]
    rise, fall = found.pin_load("sg13g2_inv_1", "A", "max")
    load = (rise + fall) / 2
    by_hand = pi_model(type(wire)(wire.layer, wire.length, wire.resistance, wire.capacitance, (load,)))
    analysis, driver, near, resistance, far, pin, delay = rows[3]
    assert (analysis, driver, pin) == ("max", f"s{index}/X", f"s{index + 1}/A")
    assert (near, resistance, far) == pytest.approx((by_hand.near * 1e12, by_hand.resistance / 1e3,
                                                     by_hand.far * 1e12), rel=1e-12, abs=0)
    assert near + far == pytest.approx((wire.capacitance + load) * 1e12, rel=1e-9, abs=0)
    assert delay == pytest.approx(wire.resistance * (wire.capacitance / 2 + load) * 1e9, rel=1e-12, abs=0)


def test_pi_of_each_analysis_holds_its_end_of_the_range(layers):
    # inv_1 A written at 2.5 fF with a range of 2 to 3.4 fF (rise) and 2.2 to 3 fF (fall): the min pi holds
    # the mean of the bottoms, 2.1 fF, and the max pi the mean of the tops, 3.2 fF.
    found = library_arcs(REFERENCE)
    ranges = dict(found.ranges)
    ranges[("sg13g2_inv_1", "A")] = {"min": (2.0e-15, 2.2e-15), "max": (3.4e-15, 3.0e-15)}
    capacitance = dict(found.capacitance)
    capacitance[("sg13g2_inv_1", "A")] = (2.5e-15, 2.5e-15)
    found = type(found)(found.name, found.arcs, found.skipped, found.disabled, found.enables, capacitance, ranges)
    path = wired(REFERENCE, layers)[0]
    rows = sta.pi_models(path, found)
    index, wire = path.wires[0]
    for analysis, load in (("max", 3.2e-15), ("min", 2.1e-15)):
        row = next(row for row in rows if row[0] == analysis and row[1] == f"s{index}/Y")
        assert row[2] + row[4] == pytest.approx((wire.capacitance + load) * 1e12, rel=1e-9, abs=0)
        assert row[6] == pytest.approx(wire.resistance * (wire.capacitance / 2 + load) * 1e9, rel=1e-12, abs=0)
    assert len(rows) == 2 * len(path.wires)


def test_spef_nets_are_the_netlist_nets(layers):
    path = wired(REFERENCE, layers)[1]
    text = sta.spef_text(path)
    nets = [line.split()[1] for line in text.splitlines() if line.startswith("*D_NET")]
    assert nets == [f"n{index}" for index, _ in path.wires]
    assert "*I s4:X O" in text and "*I s5:A I" in text


def _stand_in(library, layers):
    found = library_arcs(library)
    paths = build_paths(found, layers)
    timing = SpiceTiming(CORNER, 1.2, found.name, paths, skipped=found.skipped)
    for path in paths:
        timing.results[path.name] = SpicePath(path.name, {"rise": 20e-12, "fall": 20e-12}, {}, {}, 0.0, 0, 0.0)
    return timing


def test_opensta_reads_both_routes_alike(tmp_path, layers):
    timed = sta.sta_timing(REFERENCE, _stand_in(REFERENCE, layers), tmp_path)
    pi_route, spef_route = timed.results["wired_pi"], timed.results["wired_spef"]
    plain = timed.results["fanout1"]
    for start in ("rise", "fall"):
        by_pi, by_spef = pi_route.arrivals[("max", start)], spef_route.arrivals[("max", start)]
        assert by_spef[-1] == pytest.approx(by_pi[-1], rel=0.05, abs=0)
        # 1000 um of Metal2 behind sg13g2_buf_8 takes longer than a bare inverter stage of the plain chain.
        assert by_pi[5] - by_pi[4] > plain.arrivals[("max", start)][2] - plain.arrivals[("max", start)][1]


def test_missing_pin_capacitance_fails(layers):
    found = library_arcs(REFERENCE)
    found = type(found)(found.name, found.arcs, found.skipped, found.disabled, found.enables, {})
    with pytest.raises(sta.PathError, match="has no capacitance for the pi of the wire after stage 1"):
        sta.pi_models(wired(REFERENCE, layers)[0], found)


def test_elmore_is_the_distributed_line_with_its_load(layers):
    wire = wired(LINEAR, layers)[0].wires[0][1]
    assert elmore(wire) == pytest.approx(wire.resistance * wire.capacitance / 2, rel=1e-12, abs=0)
