import re
import subprocess
from pathlib import Path

import pytest

from isochron.corners import Corner
from isochron.kit import find_kit
from isochron.wires.detail import SEGMENT_BOUND, segment_count, segment_lines, spef_net
from isochron.wires.layers import (LayerError, corner_layers, layer_rc, layer_tcl, read_geometry, read_rules,
                                   temperature_factor)
from isochron.wires.pi import Wire, WireError, elmore, make_wire, moments, pi_model

CASES = Path(__file__).parent / "cases"
RULES = CASES / "wire_rules.tech"
LEF = CASES / "wire_tech.lef"


def corner(rc="nominal", temp=27.0, name="c"):
    return Corner(name, "mos_tt", 1.2, temp, rc, "new")


# rules and LEF readers on the case files

def test_each_variant_reads_its_own_lines():
    nominal, high, low = (read_rules(RULES, variant) for variant in ("()", "(hrhc)", "(lrlc)"))
    assert (nominal["Metal2"].sheet, high["Metal2"].sheet, low["Metal2"].sheet) == (102, 202, 52)
    assert (nominal["TopMetal2"].sheet, high["TopMetal2"].sheet) == (107, 207)
    assert (nominal["Metal3"].area, high["Metal3"].area, low["Metal3"].area) == (13.25, 23.5, 23.5)
    assert (nominal["Metal4"].sidewall, nominal["Metal4"].offset) == (44.5, -0.04)
    assert (low["Metal1"].perimeter, low["Metal1"].offset) == (36.5, 0.01)


def test_via_layer_lines_do_not_open_a_layer():
    geometry = read_geometry(LEF)
    assert (geometry["Metal1"].width, geometry["Metal1"].pitch) == (0.16, 0.42)
    assert (geometry["Metal2"].width, geometry["Metal2"].pitch) == (0.2, 0.48)
    assert geometry["TopMetal2"].spacing == pytest.approx(2.0, rel=1e-9, abs=0)


def test_metal2_by_hand_from_the_case_file():
    rules = read_rules(RULES, "()")["Metal2"]
    found = layer_rc("Metal2", rules, read_geometry(LEF)["Metal2"], 27.0)
    assert found.resistance == pytest.approx(0.102 / 0.2, rel=1e-12, abs=0)
    alone = 12.25 * 0.2 + 2 * 32.75
    neighbour = 42.5 / (0.28 - 0.02)
    assert found.alone == pytest.approx(alone * 1e-18, rel=1e-12, abs=0)
    assert found.capacitance == pytest.approx((alone + neighbour) * 1e-18, rel=1e-12, abs=0)
    assert found.both_neighbours == pytest.approx((alone + 2 * neighbour) * 1e-18, rel=1e-12, abs=0)


def test_temperature_scales_resistance_only():
    rules = read_rules(RULES, "()")["Metal2"]
    geometry = read_geometry(LEF)["Metal2"]
    cold, hot = layer_rc("Metal2", rules, geometry, -40.0), layer_rc("Metal2", rules, geometry, 150.0)
    assert hot.resistance / cold.resistance == pytest.approx((1 + 3500e-6 * 123) / (1 - 3500e-6 * 67), rel=1e-12, abs=0)
    assert hot.capacitance == cold.capacitance


@pytest.mark.parametrize("layer, temperature, factor", [("Metal2", 150.0, 1.4305), ("Metal2", -40.0, 0.7655),
                                                        ("Metal1", 150.0, 1.4182), ("TopMetal2", -40.0, 0.7454)])
def test_tc1_factor_by_hand(layer, temperature, factor):
    assert temperature_factor(layer, temperature) == pytest.approx(factor, abs=5e-5)


# the kit's rules against hand figures and the ITF

def test_kit_metal2_capacitance_by_hand():
    found = corner_layers(find_kit(), corner())["Metal2"]
    assert found.alone == pytest.approx((18.18 * 0.2 + 2 * 34.798) * 1e-18, rel=1e-3, abs=0)
    assert found.capacitance == pytest.approx((18.18 * 0.2 + 2 * 34.798 + 40.981 / (0.28 - 0.033)) * 1e-18, rel=1e-3, abs=0)
    assert found.capacitance == pytest.approx(239.1e-18, rel=2e-3, abs=0)


def test_kit_metal2_sheet_in_each_variant():
    kit = find_kit()
    sheets = [corner_layers(kit, corner(rc))["Metal2"].sheet for rc in ("nominal", "high", "low")]
    assert sheets == pytest.approx([0.088, 0.103, 0.073], rel=1e-12, abs=0)


def _itf(path):
    """(conductors {name: fields}, dielectrics [(name, thickness, permittivity)] top first) of an ITF."""
    conductors, dielectrics = {}, []
    for line in Path(path).read_text().splitlines():
        found = re.match(r"^\s*(CONDUCTOR|DIELECTRIC)\s+(\S+)\s*\{(.*)\}", line)
        if not found:
            continue
        fields = dict(re.findall(r"(\w+)=([\w.]+)", found.group(3)))
        if found.group(1) == "CONDUCTOR":
            conductors[found.group(2)] = {key: float(value) for key, value in fields.items() if key != "LAYER_TYPE"}
            conductors[found.group(2)]["below"] = len(dielectrics)
        else:
            dielectrics.append((found.group(2), float(fields["THICKNESS"]), float(fields["ER"])))
    return conductors, dielectrics


def test_kit_metal2_resistance_against_the_itf():
    conductors, _ = _itf(find_kit().itf)
    itf = conductors["Metal2"]["RPSQ"] / conductors["Metal2"]["WMIN"]
    found = corner_layers(find_kit(), corner(temp=27.0))["Metal2"].resistance
    assert found == pytest.approx(itf, rel=0.01, abs=0)


def test_kit_metal2_alone_against_a_plate_and_fringe_from_the_itf():
    """Sakurai and Tamaru's line over a plane, C = e (1.15 W/H + 2.80 (T/H)^0.222), with the height and
    permittivity of the ITF's dielectrics below Metal2. The substrate is taken at the top of the
    Trench layer, which gives 18.15 aF/um^2 of plate against the rules' 18.18."""
    conductors, dielectrics = _itf(find_kit().itf)
    metal2 = conductors["Metal2"]
    below = [layer for layer in dielectrics[metal2["below"]:] if layer[0] != "Trench"]
    height = sum(thickness for _, thickness, _ in below)
    permittivity = height / sum(thickness / relative for _, thickness, relative in below) * 8.854e-18
    width, thickness = metal2["WMIN"], metal2["THICKNESS"]
    plate = permittivity / height
    line = permittivity * (1.15 * width / height + 2.80 * (thickness / height) ** 0.222)
    found = corner_layers(find_kit(), corner())
    rules = read_rules(find_kit().magic_tech, "()")["Metal2"]
    assert rules.area * 1e-18 == pytest.approx(plate, rel=0.02, abs=0)
    assert found["Metal2"].alone == pytest.approx(line, rel=0.15, abs=0)


def test_layer_tcl_reads_back_in_openroad(tmp_path):
    kit = find_kit()
    here = corner("high", 150.0, "hot")
    found = corner_layers(kit, here)
    script = tmp_path / "rc.tcl"
    script.write_text(layer_tcl(here, found, "a test"))
    check = tmp_path / "check.tcl"
    # Our own library sets the command units, which set_layer_rc reads its values in.
    library = Path(__file__).parent.parent / "lib" / "ss_1p08V_150C.lib"
    check.write_text(f"read_lef {kit.tech_lef}\nread_liberty {library}\nsource {script}\nreport_layer_rc\n")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(check)], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    row = next(line for line in done.stdout.splitlines() if line.split("|")[0].strip() == "Metal2")
    resistance, capacitance = (float(value) for value in row.split("|")[1:3])
    assert resistance == pytest.approx(found["Metal2"].resistance * 1e-3, rel=0.01, abs=0)
    assert capacitance == pytest.approx(found["Metal2"].capacitance * 1e12, rel=0.01, abs=0)


# bad input

def test_garbled_rules_line_names_file_and_line(tmp_path):
    text = RULES.read_text().replace("defaultareacap     allm2 metal2 12.25", "defaultareacap     allm2 metal2 12,25")
    garbled = tmp_path / "garbled.tech"
    garbled.write_text(text)
    number = text.splitlines().index(" defaultareacap     allm2 metal2 12,25") + 1
    with pytest.raises(LayerError, match=rf"garbled.tech:{number}: '12,25' is not a number"):
        read_rules(garbled, "()")


def test_short_rules_line_names_file_and_line(tmp_path):
    garbled = tmp_path / "short.tech"
    garbled.write_text(RULES.read_text().replace("defaultsidewall    allm3 metal3 43.5 -0.03",
                                                 "defaultsidewall    allm3 metal3 43.5"))
    with pytest.raises(LayerError, match=r"short.tech:\d+: defaultsidewall of allm3 needs 4 fields"):
        read_rules(garbled, "()")


def test_variant_the_rules_lack_fails():
    with pytest.raises(LayerError, match=r"wire_rules.tech: variant \(lrhc\) is not among"):
        read_rules(RULES, "(lrhc)")


def test_layer_the_rules_lack_fails(tmp_path):
    lacking = tmp_path / "lacking.tech"
    lacking.write_text("\n".join(line for line in RULES.read_text().splitlines() if "allm5" not in line))
    with pytest.raises(LayerError, match=r"variant \(\) gives allm5 \(Metal5\) no sheet"):
        read_rules(lacking, "()")


@pytest.mark.parametrize("width", ["0", "-0.2"])
def test_zero_or_negative_width_fails(tmp_path, width):
    bad = tmp_path / "bad.lef"
    bad.write_text(LEF.read_text().replace("  WIDTH 0.2 ;", f"  WIDTH {width} ;", 1))
    with pytest.raises(LayerError, match=rf"bad.lef:\d+: Metal2 WIDTH is {float(width):g} um, not positive"):
        read_geometry(bad)


def test_missing_rules_file_fails(tmp_path):
    with pytest.raises(LayerError, match="missing.tech: cannot be read"):
        read_rules(tmp_path / "missing.tech", "()")


def test_unknown_rc_name_fails():
    with pytest.raises(LayerError, match="corner c: RC name 'typical' is none of nominal, high, low"):
        corner_layers(find_kit(), corner("typical"))


# pi and Elmore

def test_pi_of_a_bare_line_is_the_closed_form():
    pi = pi_model(Wire("Metal2", 1000.0, 440.0, 239e-15))
    assert (pi.near, pi.resistance, pi.far) == pytest.approx((239e-15 / 6, 12 * 440.0 / 25, 5 * 239e-15 / 6),
                                                             rel=1e-12, abs=0)


def _ladder_moments(resistance, capacitance, load, segments):
    """Admittance moments of symmetric segments, from the far end towards the driver."""
    first, second, third = load + capacitance / (2 * segments), 0.0, 0.0
    for index in range(segments):
        step = resistance / segments
        first, second, third = first, second - step * first ** 2, third - 2 * step * first * second + step ** 2 * first ** 3
        first += capacitance / segments if index < segments - 1 else capacitance / (2 * segments)
    return first, second, third


def test_moments_of_a_loaded_line_against_fine_segments():
    wire = Wire("Metal2", 500.0, 220.0, 120e-15, (30e-15,))
    ladder = _ladder_moments(220.0, 120e-15, 30e-15, 2000)
    assert moments(wire) == pytest.approx(ladder, rel=1e-5, abs=0)


def test_elmore_of_a_two_segment_line_by_hand():
    wire = Wire("Metal2", 100.0, 200.0, 40e-15, (5e-15,))
    # C/4, R/2, C/2, R/2, C/4 + load: each resistor carries everything past it.
    by_hand = 100.0 * (20e-15 + 10e-15 + 5e-15) + 100.0 * (10e-15 + 5e-15)
    assert elmore(wire) == pytest.approx(by_hand, rel=1e-12, abs=0)
    lines = segment_lines("w", "a", "b", wire, 2)
    shunts = [float(line.split()[-1]) for line in lines if line.startswith("cw_")]
    assert shunts == pytest.approx([10e-15, 20e-15, 10e-15], rel=1e-6, abs=0)


def test_zero_length_wire_gives_the_driver_its_pins_alone():
    layer = corner_layers(find_kit(), corner())["Metal2"]
    wire = make_wire(layer, 0.0, (3e-15, 2e-15))
    pi = pi_model(wire)
    assert (pi.near, pi.resistance, pi.far) == (5e-15, 0.0, 0.0)
    assert elmore(wire) == 0.0
    with pytest.raises(WireError, match="leave the net out of the SPEF"):
        spef_net("n1", "s1:Y", "s2:A", wire, 4)


def test_negative_length_fails():
    with pytest.raises(WireError, match="a length cannot be negative"):
        make_wire(corner_layers(find_kit(), corner())["Metal2"], -1.0)


def test_segments_and_spef_keep_total_resistance_and_capacitance():
    wire = Wire("Metal2", 1000.0, 440.0, 239e-15)
    lines = segment_lines("w", "a", "b", wire, 8)
    assert sum(float(line.split()[-1]) for line in lines if line.startswith("cw_")) == pytest.approx(239e-15, rel=1e-9, abs=0)
    assert sum(float(line.split()[-1]) for line in lines if line.startswith("rw_")) == pytest.approx(440.0, rel=1e-9, abs=0)
    spef = spef_net("n1", "s1:Y", "s2:A", wire, 8)
    caps = spef[spef.index("*CAP") + 1:spef.index("*RES")]
    res = spef[spef.index("*RES") + 1:spef.index("*END")]
    assert sum(float(line.split()[-1]) for line in caps) == pytest.approx(239.0, rel=1e-5, abs=0)
    assert sum(float(line.split()[-1]) for line in res) == pytest.approx(440.0, rel=1e-5, abs=0)
    assert caps[0].split()[1] == "s1:Y" and res[-1].split()[2] == "s2:A"


# segment count rule

def _converging(change_at_four):
    """Delays whose move from four to eight segments is change_at_four, and a quarter of it each doubling on."""
    return lambda count: 100.0 * (1 + change_at_four * (4 / count) ** 2 * 4 / 3)


def test_segment_rule_stops_where_a_doubling_moves_less_than_its_bound():
    count, delays = segment_count(_converging(0.0049))
    assert count == 4
    assert abs(delays[8] - delays[4]) / delays[8] < SEGMENT_BOUND


def test_segment_rule_just_past_its_bound_doubles_once_more():
    count, delays = segment_count(_converging(0.0051))
    assert count == 8
    assert abs(delays[8] - delays[4]) / delays[8] > SEGMENT_BOUND


def test_segment_rule_that_never_settles_fails():
    with pytest.raises(WireError, match="still moves the delay"):
        segment_count(lambda count: 100.0 + count, most=16)


def test_segment_rule_refuses_a_delay_that_is_not_positive():
    with pytest.raises(WireError, match="with 1 segments is nan"):
        segment_count(lambda count: float("nan"))
