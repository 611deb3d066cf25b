import re
import subprocess
from pathlib import Path

import pytest

from isochron.wires import counter
from isochron.wires.counter import CLOCK_PERIOD, FLOP, counter_timing, map_counter, time_counter
from isochron.wires.flow import FlowError

BASE = Path("lib/reference/tt_1p20V_25C.lib")
FLOP_CELL = Path("tests/cases/counter_flop.lib")


def _without_flop(text):
    """A committed library with its own flop taken out, so that the made-up one stands alone."""
    start = text.find(f"  cell ({FLOP}) {{\n")
    if start < 0:
        return text
    end = text.index("\n  }\n", start) + len("\n  }\n")
    return text[:start] + text[end:]


def _library(folder, cell_text, name="flop.lib"):
    text = _without_flop(BASE.read_text()).rstrip()
    assert text.endswith("}")
    path = Path(folder) / name
    path.write_text(text[:-1] + cell_text + "}\n")
    return path


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return _library(tmp_path_factory.mktemp("liberty"), FLOP_CELL.read_text())


@pytest.fixture(scope="module")
def timed(library, tmp_path_factory):
    folder = tmp_path_factory.mktemp("counter")
    return folder, counter_timing(library, folder)


def _arrivals(log):
    """The first data arrival time of each report in the OpenSTA log."""
    found, current = {}, None
    for line in log.read_text().splitlines():
        if line.startswith("isochron report "):
            current = line.split()[-1]
        arrival = re.match(r"^\s*(-?\d+\.\d+)\s+data arrival time$", line)
        if arrival and current not in found:
            found[current] = float(arrival.group(1))
    return found


def test_counter_maps_to_its_flops_without_a_tie_cell(timed):
    folder, found = timed
    assert found["flops"] == 32 and found["cells"][FLOP] == 32
    assert not [cell for cell in found["cells"] if "tie" in cell]
    assert (folder / "map" / "counter.v").read_text().count(".RESET_B(1'h1)") == 32


def test_opensta_gives_setup_and_hold_slack(timed):
    folder, found = timed
    setup, hold = found["setup"], found["hold"]
    assert found["period_ns"] == CLOCK_PERIOD
    assert (setup["start"], setup["end"]) == ("count[0]", "count[31]")
    assert setup["slack"] == pytest.approx(setup["required"] - setup["arrival"], abs=2e-6)
    assert 0 < setup["required"] < CLOCK_PERIOD and setup["slack"] > 0
    assert hold["slack"] == pytest.approx(hold["arrival"] - hold["required"], abs=2e-6)
    assert hold["slack"] > 0
    assert "Warning" not in (folder / "sta" / "sta.log").read_text()


def test_wire_share_by_hand(timed):
    folder, found = timed
    arrivals = _arrivals(folder / "sta" / "sta.log")
    assert (found["arrival_with"], found["arrival_without"]) == (arrivals["setup"], arrivals["none"])
    assert found["wire_share"] > 0
    assert found["wire_share"] == pytest.approx((arrivals["setup"] - arrivals["none"]) / arrivals["setup"], rel=1e-12)


def test_zero_net_load_times_as_no_wire_load_model(library, timed, tmp_path):
    folder, found = timed
    netlist = folder / "map" / "counter.v"
    script = tmp_path / "plain.tcl"
    script.write_text(f"read_liberty {library}\nread_verilog {netlist}\nlink_design counter\n"
                      f"create_clock -name clk -period {CLOCK_PERIOD} [get_ports clk]\n"
                      "set_clock_transition 0.05 [get_clocks clk]\n"
                      "set_input_delay 0 -clock clk [get_ports {rst en}]\n"
                      "set_input_transition 0.05 [get_ports {rst en}]\nset_load 0.0035 [all_outputs]\n"
                      f"report_checks -path_delay max -from {found['setup']['startpoint']}/CLK "
                      f"-to {found['setup']['endpoint']}/D -digits 6\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=60)
    arrival = re.search(r"^\s*(\d+\.\d+)\s+data arrival time$", run.stdout, re.M)
    assert run.returncode == 0 and arrival, run.stdout + run.stderr
    assert float(arrival.group(1)) == pytest.approx(found["arrival_without"], abs=2e-6)


def test_library_without_a_flop_fails_naming_it(tmp_path):
    plain = tmp_path / "plain.lib"
    plain.write_text(_without_flop(BASE.read_text()))
    with pytest.raises(FlowError, match=r"plain\.lib: the library holds no flip-flop"):
        counter_timing(plain, tmp_path / "run")


def test_counter_mapped_to_another_flop_fails_naming_the_library(tmp_path):
    other = _library(tmp_path, FLOP_CELL.read_text().replace(FLOP, "sg13g2_dfrbp_2"), "other.lib")
    with pytest.raises(FlowError, match=rf"other\.lib: Yosys mapped the 32-bit counter to 0 {FLOP} "
                                        r"\(.*32 sg13g2_dfrbp_2"):
        map_counter(other, tmp_path / "map")


def _report(name, analysis, arrival, required, slack):
    return "".join(f'puts "{line}"\n' for line in (
        f"isochron report {name}", "Startpoint: _1_ (rising edge-triggered flip-flop clocked by clk)",
        "Endpoint: _2_ (rising edge-triggered flip-flop clocked by clk)", f"Path Type: {analysis}",
        f"   {arrival}   data arrival time", f"   {required}   data required time", f"   {slack}   slack (MET)"))


SETUP = _report("setup", "max", "5.000000", "9.900000", "4.900000")
HOLD = _report("hold", "min", "0.400000", "-0.010000", "0.410000")
NONE = _report("none", "max", "4.000000", "9.900000", "5.900000")
END = 'puts "isochron end"\n'


@pytest.mark.parametrize("script, words", [
    (SETUP + NONE + END, "stopped before its hold report"),
    (SETUP + HOLD.replace("0.400000   data", "0.4x0000   data") + NONE + END,
     "cannot read '0.4x0000   data arrival time' in the hold report"),
    ('puts "Warning: a made-up warning"\n' + SETUP + HOLD + NONE + END, "OpenSTA says 'Warning: a made-up warning'"),
], ids=["section missing", "line garbled", "warning"])
def test_garbled_opensta_report_fails(library, tmp_path, monkeypatch, script, words):
    path = tmp_path / "garbled.tcl"
    path.write_text(script)
    monkeypatch.setattr(counter, "TIME_SCRIPT", path)
    with pytest.raises(FlowError, match=re.escape(words)):
        time_counter(library, tmp_path / "none.v", tmp_path)


def _without_hold(cell_text):
    start = cell_text.index("      timing () {\n        related_pin : \"CLK\";\n        timing_type : hold_rising;")
    end = cell_text.index("\n      }\n", start) + len("\n      }\n")
    return cell_text[:start] + cell_text[end:]


def test_a_flop_without_a_hold_check_leaves_hold_untimed(tmp_path):
    text = _without_hold(FLOP_CELL.read_text())
    assert "hold_rising" not in text
    found = counter_timing(_library(tmp_path, text, "setup_only.lib"), tmp_path / "run")
    assert found["hold"]["timed"] is False
    assert "setup_only.lib holds no hold_rising group" in found["hold"]["reason"]
    assert found["setup"]["slack"] > 0


def test_a_hold_report_that_finds_a_path_without_a_hold_check_fails(tmp_path, monkeypatch):
    plain = _library(tmp_path, _without_hold(FLOP_CELL.read_text()), "setup_only.lib")
    path = tmp_path / "held.tcl"
    path.write_text(SETUP + HOLD + NONE + END)
    monkeypatch.setattr(counter, "TIME_SCRIPT", path)
    with pytest.raises(FlowError, match="holds no hold_rising group, yet the hold report reads 'Startpoint"):
        time_counter(plain, tmp_path / "none.v", tmp_path)


def test_the_committed_libraries_map_and_time_the_counter(tmp_path):
    found = counter_timing(BASE, tmp_path / "run")
    assert found["flops"] == 32 and found["setup"]["slack"] > 0
    assert 0 < found["wire_share"] < 1
