import subprocess

import pytest
from liberty.parser import parse_liberty

from isochron.corners import Corner
from isochron.kit import find_kit
from isochron.liberty.header import read_header
from isochron.liberty.reader import text
from isochron.liberty.writer import CellModel, Pin, Timing, library_text, write_atomic

SLEWS = (18.6e-12, 164.46e-12, 2.5074e-9)
LOADS = (1e-15, 12.6e-15, 300e-15)
WIDE = (1e-15, 100e-15, 2.4e-12)


def _tables(first):
    return {name: [[first * (1 + i) + 10e-12 * j for j in range(3)] for i in range(3)]
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}


def _cell(name, loads, output="Y", offset=None):
    pin = Pin("A", "input", rise_capacitance=2e-15, fall_capacitance=2e-15, rise_range=(2e-15, 2e-15),
              fall_range=(2e-15, 2e-15), max_transition=SLEWS[-1])
    out = Pin(output, "output", function="!A", max_capacitance=loads[-1],
              timings=[Timing("A", "negative_unate", tables=_tables(20e-12))])
    if offset:
        out.three_state = "A"
        out.rise_capacitance = out.fall_capacitance = offset
        out.rise_range = out.fall_range = (offset, offset)
        out.index_offset = {"rise": offset, "fall": offset}
    return CellModel(name, 5.0, [pin, out], SLEWS, loads)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    corner = Corner("tt_1p20V_25C", "mos_tt", 1.2, 25.0, "nominal", "new")
    path = tmp_path_factory.mktemp("rules") / "rules.lib"
    models = [_cell("sg13g2_inv_1", LOADS), _cell("sg13g2_buf_8", WIDE, "X"), _cell("sg13g2_ebufn_2", LOADS, "Z", 5e-15)]
    write_atomic(path, library_text("rules", read_header(find_kit().typ_liberty), corner, models, "a test"))
    return path


def test_each_pin_gets_its_own_rule_from_its_index(library):
    group = parse_liberty(library.read_text())
    assert float(group["default_max_transition"]) == pytest.approx(2.5074, rel=1e-9, abs=0)
    assert float(group["default_max_capacitance"]) == pytest.approx(0.3, rel=1e-9, abs=0)
    assert group.get("default_max_fanout") is None
    found = {text(cell.args[0]): cell for cell in group.get_groups("cell")}
    assert float(found["sg13g2_buf_8"].get_group("pin", "X")["max_capacitance"]) == pytest.approx(2.4, rel=1e-9, abs=0)
    assert float(found["sg13g2_inv_1"].get_group("pin", "A")["max_transition"]) == pytest.approx(2.5074, rel=1e-9, abs=0)
    # Z's index holds its own capacitance on top, so its last index value is 0.305 pF
    z = found["sg13g2_ebufn_2"].get_group("pin", "Z")
    assert float(z["max_capacitance"]) == pytest.approx(0.3, rel=1e-9, abs=0)
    template = z.get_groups("timing")[0].get_group("cell_rise").args[0]
    index = group.get_group("lu_table_template", text(template)).get_array("index_2")[0]
    assert index[-1] == pytest.approx(0.305, rel=1e-9, abs=0)


def test_opensta_reports_the_rules_without_a_warning(library, tmp_path):
    netlist = tmp_path / "pair.v"
    netlist.write_text("module pair (a, y);\n  input a;\n  output y;\n  wire n;\n"
                       "  sg13g2_buf_8 u1 (.A(a), .X(n));\n  sg13g2_inv_1 u2 (.A(n), .Y(y));\nendmodule\n")
    # 0.5 pF on each net: within the buffer's 2.4 pF, past the inverter's 0.3 pF
    script = tmp_path / "rules.tcl"
    script.write_text(f"read_liberty {library}\nread_verilog {netlist}\nlink_design pair\n"
                      "set_input_transition 3.0 [get_ports a]\nset_load 0.5 [get_nets n]\nset_load 0.5 [get_nets y]\n"
                      "report_check_types -max_slew -max_capacitance -violators\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=60)
    said = run.stdout + run.stderr
    assert run.returncode == 0, said
    assert not [line for line in said.splitlines() if "Warning" in line or "Error" in line], said
    slews, capacitances = said.lower().split("max capacitance")
    assert "u1/a" in slews and "2.51" in slews
    assert "u2/y" in capacitances and "0.30" in capacitances and "u1/x" not in capacitances
