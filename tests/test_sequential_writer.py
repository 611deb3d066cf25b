import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from isochron.corners import Corner
from isochron.kit import KitError, find_kit, sequential_logic
from isochron.liberty.header import read_header
from isochron.liberty.reader import text
from isochron.liberty.writer import CellModel, Pin, StateGroup, Timing, WriterError, library_text, write_atomic

from test_writer import _inverter

CORNER = Corner("tt_1p20V_25C", "mos_tt", 1.2, 25.0, "nominal", "new")
WIRE_LOAD = ("isochron_test_load", 'wire_load ("isochron_test_load") {\n  resistance : 0;\n  capacitance : 1;\n'
             "  area : 0;\n  slope : 4.75;\n  fanout_length (1, 2.5);\n}\n")


def _grid_table(first, rows, columns, step=10e-12):
    return [[first * (1 + i) + step * j for j in range(columns)] for i in range(rows)]


def _delay_tables(first, rows=3, columns=3):
    return {name: _grid_table(first * (1 + k / 7), rows, columns)
            for k, name in enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition"))}


def _input(name, value=2.1e-15):
    return Pin(name, "input", rise_capacitance=value, fall_capacitance=value * 0.9,
               rise_range=(value * 0.95, value * 1.05), fall_range=(value * 0.85, value * 0.95), max_transition=1e-9)


def _combinational_models():
    """Every feature of the writer before sequential cells: two templates of one shape, when groups
    with sdf_cond, a timing group on a refined grid of its own and a three-state output whose index
    carries its own capacitance."""
    wide = _inverter()
    wide.name, wide.loads = "sg13g2_inv_wide", (1e-15, 100e-15, 2.4e-12)
    nand = CellModel("sg13g2_nand2_1", 7.2576, [
        _input("A"), _input("B", 2.3e-15),
        Pin("Y", "output", function="!(A&B)", max_capacitance=100e-15, timings=[
            Timing("A", "negative_unate", "B", _delay_tables(21e-12)),
            Timing("B", "negative_unate", None, _delay_tables(23e-12, 4, 2), slews=(10e-12, 50e-12, 100e-12, 1e-9),
                   loads=(1e-15, 100e-15))])], (10e-12, 100e-12, 1e-9), (1e-15, 10e-15, 100e-15))
    offset = {"rise": 4.5e-15, "fall": 4.1e-15}
    enable = Timing("TE_B", "negative_unate", None, _delay_tables(31e-12), "three_state_enable")
    disable = Timing("TE_B", "positive_unate", None,
                     {"cell_rise": _grid_table(41e-12, 3, 3), "rise_transition": _grid_table(43e-12, 3, 3)},
                     "three_state_disable")
    tri = CellModel("sg13g2_ebufn_2", 16.3296, [
        _input("A"), _input("TE_B", 3.2e-15),
        Pin("Z", "output", "A", "TE_B", offset["rise"], offset["fall"], (offset["rise"],) * 2, (offset["fall"],) * 2,
            100e-15, [Timing("A", "positive_unate", None, _delay_tables(27e-12)), enable, disable], offset)],
        (10e-12, 100e-12, 1e-9), (1e-15, 10e-15, 100e-15))
    return [_inverter(), wide, nand, tri]


def _combinational_text():
    return library_text("isochron_test", read_header(find_kit().typ_liberty), CORNER, _combinational_models(),
                        "written by a test", WIRE_LOAD)


# A made-up flop of the shape of sg13g2_dfrbp_1: every table's values are its own

SLEWS = (10e-12, 100e-12, 1e-9)
LOADS = (1e-15, 10e-15, 100e-15)
CONSTRAINED = (18.6e-12, 516.36e-12, 1.263e-9, 2.5074e-9)
RELATED = (20e-12, 200e-12, 800e-12, 2e-9)
FF = StateGroup("ff", ("IQ", "IQN"), (("clear", '"!RESET_B"'), ("clocked_on", '"CLK"'), ("next_state", '"D"')))


def _constraint(first, step=7e-12):
    return [[first + 11e-12 * i + step * j for j in range(4)] for i in range(4)]


def _pulse(first):
    return [first + 13e-12 * i for i in range(4)]


def _flop(state=FF):
    q = [Timing("CLK", "non_unate", None, _delay_tables(51e-12), "rising_edge"),
         Timing("RESET_B", "positive_unate", None,
                {"cell_fall": _grid_table(61e-12, 3, 3), "fall_transition": _grid_table(63e-12, 3, 3)}, "clear")]
    qn = [Timing("CLK", "non_unate", None, _delay_tables(71e-12), "rising_edge"),
          Timing("RESET_B", "negative_unate", None,
                 {"cell_rise": _grid_table(81e-12, 3, 3), "rise_transition": _grid_table(83e-12, 3, 3)}, "preset")]
    clk = Timing("CLK", None, None, {"rise_constraint": _pulse(91e-12), "fall_constraint": _pulse(93e-12)},
                 "min_pulse_width", slews=CONSTRAINED)
    d = [Timing("CLK", None, None, {"rise_constraint": _constraint(-21e-12), "fall_constraint": _constraint(-17e-12, 5e-12)},
                "hold_rising", slews=CONSTRAINED, related_slews=RELATED),
         Timing("CLK", None, None, {"rise_constraint": _constraint(31e-12), "fall_constraint": _constraint(37e-12, 3e-12)},
                "setup_rising", slews=CONSTRAINED, related_slews=RELATED)]
    reset = [Timing("CLK", None, None, {"rise_constraint": _constraint(41e-12)}, "recovery_rising",
                    slews=CONSTRAINED, related_slews=RELATED),
             Timing("CLK", None, None, {"rise_constraint": _constraint(-43e-12, 2e-12)}, "removal_rising",
                    slews=CONSTRAINED, related_slews=RELATED),
             Timing("RESET_B", None, None, {"fall_constraint": _pulse(101e-12)}, "min_pulse_width", slews=CONSTRAINED)]
    clock = _input("CLK", 2.8e-15)
    clock.clock, clock.timings = True, [clk]
    data = _input("D", 1.5e-15)
    data.nextstate_type, data.timings = "data", d
    reset_pin = _input("RESET_B", 5.1e-15)
    reset_pin.timings = reset
    pins = [Pin("Q", "output", function="IQ", max_capacitance=LOADS[-1], timings=q),
            Pin("Q_N", "output", function="IQN", max_capacitance=LOADS[-1], timings=qn), clock, data, reset_pin]
    return CellModel("sg13g2_dfrbp_1", 52.6176, pins, SLEWS, LOADS, state)


def _flop_text(models=None):
    return library_text("isochron_seq", read_header(find_kit().typ_liberty), CORNER,
                        models if models is not None else [_flop(), _inverter()], "written by a test")


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    path = tmp_path_factory.mktemp("sequential") / "isochron_seq.lib"
    write_atomic(path, _flop_text())
    return path


def _cell(path, name="sg13g2_dfrbp_1"):
    return parse_liberty(path.read_text()).get_group("cell", name)


def test_the_ff_group_comes_after_the_pins_as_the_kit_spells_it(library):
    written = library.read_text()
    assert ('    ff (IQ,IQN) {\n      clear : "!RESET_B";\n      clocked_on : "CLK";\n      next_state : "D";\n'
            "    }\n  }\n  cell (sg13g2_inv_1) {") in written
    cell = _cell(library)
    assert [group.group_name for group in cell.groups] == ["pin"] * 5 + ["ff"]
    assert "ff (" not in written.split("cell (sg13g2_inv_1)")[1]


def test_clock_and_nextstate_type_pins(library):
    cell = _cell(library)
    assert str(cell.get_group("pin", "CLK")["clock"]) == "true"
    assert str(cell.get_group("pin", "D")["nextstate_type"]) == "data"
    assert [name for name in ("Q", "Q_N", "D", "RESET_B") if cell.get_group("pin", name).get("clock") is not None] == []
    assert '      clock : true;\n' in library.read_text()
    assert '      nextstate_type : data;\n' in library.read_text()


def test_constraint_templates_are_written_once_with_their_variables(library):
    written = library.read_text()
    assert ("  lu_table_template (constraint_template_4x4) {\n"
            "    variable_1 : constrained_pin_transition;\n"
            "    variable_2 : related_pin_transition;\n"
            '    index_1 ("0.0186, 0.51636, 1.263, 2.5074");\n'
            '    index_2 ("0.02, 0.2, 0.8, 2");\n  }\n') in written
    assert ("  lu_table_template (constraint_template_4) {\n"
            "    variable_1 : constrained_pin_transition;\n"
            '    index_1 ("0.0186, 0.51636, 1.263, 2.5074");\n  }\n') in written
    assert written.count("lu_table_template (constraint_template_4x4)") == 1
    assert written.count("lu_table_template (constraint_template_4)") == 1
    assert written.count("lu_table_template (delay_template_3x3)") == 1


def test_constraint_groups_have_no_timing_sense_and_their_own_tables(library):
    cell = _cell(library)
    found = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            key = (str(pin.args[0]), str(timing["related_pin"]).strip('"'), str(timing["timing_type"]))
            found[key] = (timing.get("timing_sense"), {str(table.group_name): table for table in timing.groups})
    assert set(found) == {("Q", "CLK", "rising_edge"), ("Q", "RESET_B", "clear"), ("Q_N", "CLK", "rising_edge"),
                          ("Q_N", "RESET_B", "preset"), ("CLK", "CLK", "min_pulse_width"),
                          ("D", "CLK", "hold_rising"), ("D", "CLK", "setup_rising"),
                          ("RESET_B", "CLK", "recovery_rising"), ("RESET_B", "CLK", "removal_rising"),
                          ("RESET_B", "RESET_B", "min_pulse_width")}
    assert found[("Q", "RESET_B", "clear")][0] == "positive_unate"
    assert list(found[("Q", "RESET_B", "clear")][1]) == ["cell_fall", "fall_transition"]
    assert found[("Q_N", "RESET_B", "preset")][0] == "negative_unate"
    assert list(found[("Q_N", "RESET_B", "preset")][1]) == ["cell_rise", "rise_transition"]
    assert found[("Q", "CLK", "rising_edge")][0] == "non_unate"
    for key, (sense, tables) in found.items():
        if key[2] in ("rising_edge", "clear", "preset"):
            assert {text(table.args[0]) for table in tables.values()} == {"delay_template_3x3"}
            continue
        assert sense is None, key
        assert set(tables) <= {"rise_constraint", "fall_constraint"}, key
        template = "constraint_template_4" if key[2] == "min_pulse_width" else "constraint_template_4x4"
        assert {text(table.args[0]) for table in tables.values()} == {template}, key
    setup = found[("D", "CLK", "setup_rising")][1]["fall_constraint"].get_array("values")
    # index_1 the constrained pin's transition down the rows, index_2 the related pin's along a row
    assert setup[0] == pytest.approx([0.037, 0.04, 0.043, 0.046])
    assert setup[:, 0] == pytest.approx([0.037, 0.048, 0.059, 0.07])
    hold = found[("D", "CLK", "hold_rising")][1]["rise_constraint"].get_array("values")
    assert hold[0][0] == pytest.approx(-0.021)
    pulse = found[("RESET_B", "RESET_B", "min_pulse_width")][1]["fall_constraint"].get_array("values")
    assert pulse.shape == (1, 4) and pulse[0] == pytest.approx([0.101, 0.114, 0.127, 0.14])
    timing_block = library.read_text().split("timing_type : setup_rising;")[0].rsplit("timing () {", 1)[1]
    assert "timing_sense" not in timing_block


def test_every_written_table_of_the_flop_is_its_own(library):
    cell = _cell(library)
    tables = [tuple(table.get_array("values").ravel()) for pin in cell.get_groups("pin")
              for timing in pin.get_groups("timing") for table in timing.groups]
    assert len(tables) == 21
    assert len(set(tables)) == len(tables)


def test_opensta_reads_the_flop_without_a_warning_and_times_its_checks(library, tmp_path):
    netlist = tmp_path / "two.v"
    netlist.write_text("module two (clk, rst_n, d, q);\n  input clk, rst_n, d;\n  output q;\n  wire q1, n1, qn1, qn2;\n"
                       "  sg13g2_dfrbp_1 first (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q1), .Q_N(qn1));\n"
                       "  sg13g2_inv_1 between (.A(q1), .Y(n1));\n"
                       "  sg13g2_dfrbp_1 second (.CLK(clk), .D(n1), .RESET_B(rst_n), .Q(q), .Q_N(qn2));\n"
                       "endmodule\n")
    script = tmp_path / "time.tcl"
    # The reset's slew and the clock's lie on the second points of index_1 and index_2
    script.write_text(f"read_liberty {library}\nread_verilog {netlist}\nlink_design two\n"
                      "create_clock -name clk -period 2 [get_ports clk]\n"
                      "set_input_delay 0.1 -clock clk [get_ports {d rst_n}]\n"
                      "set_output_delay 0.1 -clock clk [get_ports q]\n"
                      "set_input_transition 0.51636 [all_inputs]\n"
                      "set_clock_transition 0.2 [get_clocks clk]\n"
                      "set sta_recovery_removal_checks_enabled 1\n"
                      "report_lib_cell isochron_seq/sg13g2_dfrbp_1\n"
                      "report_checks -from first/CLK -to second/D -format full -digits 4\n"
                      "report_checks -from first/CLK -to second/D -path_delay min -format full -digits 4\n"
                      "report_checks -to second/RESET_B -format full -digits 4\n"
                      "report_checks -to second/RESET_B -path_delay min -format full -digits 4\n"
                      "report_check_types -min_pulse_width -verbose -digits 4\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    said = run.stdout + run.stderr
    assert run.returncode == 0, said
    assert not [line for line in said.splitlines() if "Warning" in line or "Error" in line], said
    arcs = said.split("Timing arcs", 1)[1].split("Startpoint", 1)[0]
    for arc, role in [("CLK -> Q", "Reg Clk to Q"), ("RESET_B -> Q", "Reg Set/Clr"), ("CLK -> Q_N", "Reg Clk to Q"),
                      ("RESET_B -> Q_N", "Reg Set/Clr"), ("CLK -> CLK", "width"), ("CLK -> D", "hold"),
                      ("CLK -> D", "setup"), ("CLK -> RESET_B", "recovery"), ("CLK -> RESET_B", "removal"),
                      ("RESET_B -> RESET_B", "width")]:
        assert re.search(rf"^ {re.escape(arc)}\n  {re.escape(role)}$", arcs, re.M), (arc, role, arcs)
    assert "library setup time" in said and "library hold time" in said, said
    # rise_constraint of recovery at (0.51636, 0.2): 41 ps + 11 ps a row + 7 ps a column; removal -43 + 11 + 2 ps
    assert re.search(r"-0\.0590\s+\S+\s+library recovery time", said), said
    assert re.search(r"-0\.0300\s+\S+\s+library removal time", said), said
    # The clock's low pulse, fall_constraint at the pin's slew 0.51636: 93 ps + 13 ps
    assert re.search(r"0\.1060\s+required pulse width \(low\)", said), said
    assert said.count("slack (MET)") >= 5, said


def test_yosys_reads_the_flop(library):
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {library}"], capture_output=True, text=True,
                         timeout=60)
    said = run.stdout + run.stderr
    assert run.returncode == 0, said
    assert "arning" not in said, said


def test_yosys_maps_a_register_with_a_synchronous_reset_onto_the_flop(library, tmp_path):
    design = tmp_path / "register.v"
    design.write_text("module register (input clk, input rst, input [1:0] d, output reg [1:0] q);\n"
                      "  always @(posedge clk) if (rst) q <= 2'b00; else q <= d;\nendmodule\n")
    mapped = tmp_path / "mapped.v"
    run = subprocess.run(["yosys", "-p", f"read_verilog {design}; synth -top register; dfflibmap -liberty {library}; "
                          f"opt_clean; stat; write_verilog -noattr {mapped}"], capture_output=True, text=True, timeout=120)
    said = run.stdout + run.stderr
    assert run.returncode == 0, said
    assert "arning" not in said, said
    assert "sg13g2_dfrbp_1 (noninv, pins=5" in said and ".Q_N(~Q), .RESET_B( R)" in said, said
    assert "mapped 2 $_DFF_PN0_ cells to \\sg13g2_dfrbp_1 cells" in said, said
    stat = said.rsplit("Printing statistics.", 1)[1]
    assert re.search(r"^\s+2\s+sg13g2_dfrbp_1$", stat, re.M), stat
    assert not re.search(r"\$_?s?dff", stat, re.I), stat
    # The synchronous reset is logic before D; the flop's own reset is tied off
    netlist = mapped.read_text()
    assert netlist.count("sg13g2_dfrbp_1 ") == 2 and netlist.count(".RESET_B(1'h1)") == 2, netlist


# The kit's own state groups, read and written back

def test_the_kit_flop_state_group_is_written_as_the_kit_writes_it(tmp_path):
    kit = find_kit()
    logic = sequential_logic(kit, "sg13g2_dfrbp_1")
    written = _flop_text([_flop(logic.state)])
    group = written.split("    ff (", 1)[1].split("    }\n", 1)[0]
    kit_text = kit.typ_liberty.read_text()
    cell = kit_text.split("cell (sg13g2_dfrbp_1)", 1)[1].split("\n  cell (", 1)[0]
    assert "    ff (" + group + "    }\n" in cell


def test_a_latch_is_written_and_read(tmp_path):
    kit = find_kit()
    state = sequential_logic(kit, "sg13g2_dlhq_1").state
    gate = _input("GATE")
    gate.clock = True
    gate.timings = [Timing("GATE", None, None, {"rise_constraint": _pulse(91e-12)}, "min_pulse_width", slews=CONSTRAINED)]
    data = _input("D")
    data.timings = [Timing("GATE", None, None, {"rise_constraint": _constraint(31e-12), "fall_constraint": _constraint(33e-12)},
                           "setup_falling", slews=CONSTRAINED, related_slews=RELATED),
                    Timing("GATE", None, None, {"rise_constraint": _constraint(-21e-12), "fall_constraint": _constraint(-23e-12)},
                           "hold_falling", slews=CONSTRAINED, related_slews=RELATED)]
    q = Pin("Q", "output", function="IQ", max_capacitance=LOADS[-1],
            timings=[Timing("D", "positive_unate", None, _delay_tables(41e-12)),
                     Timing("GATE", "non_unate", None, _delay_tables(45e-12), "rising_edge")])
    model = CellModel("sg13g2_dlhq_1", 30.8448, [q, data, gate], SLEWS, LOADS, state)
    path = tmp_path / "latch.lib"
    write_atomic(path, _flop_text([model]))
    assert '    latch (IQ,IQN) {\n      data_in : "D";\n      enable : "GATE";\n    }\n' in path.read_text()
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell isochron_seq/sg13g2_dlhq_1\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    said = run.stdout + run.stderr
    assert run.returncode == 0 and "Latch D to Q" in said and "Latch En to Q" in said, said
    assert not [line for line in said.splitlines() if "Warning" in line or "Error" in line], said
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0 and "arning" not in run.stdout + run.stderr, run.stdout + run.stderr


# Combinational and three-state cells come out as before

def test_combinational_and_three_state_cells_come_out_as_the_writer_before_them_wrote_them():
    # tests/cases/writer_combinational.lib was written by the writer at 0b480ea, before sequential cells
    assert _combinational_text() == (Path(__file__).parent / "cases" / "writer_combinational.lib").read_text()


def test_a_combinational_cell_beside_a_flop_is_written_as_alone():
    alone = _combinational_text()
    beside = library_text("isochron_test", read_header(find_kit().typ_liberty), CORNER,
                          [_flop()] + _combinational_models(), "written by a test", WIRE_LOAD)

    def cells(written):
        return {block.split(")", 1)[0]: block for block in written.split("\n  cell (")[1:]}

    # The last cell's block runs to the library's end in both
    for name, block in cells(alone).items():
        assert cells(beside)[name] == block, name
    assert "constraint_template" not in alone and "constraint_template_4x4" in beside


# Errors

def _with(change):
    model = _flop()
    change(model)
    return model


def _timing(model, pin, timing_type):
    found = next(entry for entry in model.pins if entry.name == pin)
    return next(timing for timing in found.timings if timing.timing_type == timing_type)


def _set(pin, timing_type, **values):
    def change(model):
        timing = _timing(model, pin, timing_type)
        for key, value in values.items():
            if key in ("rise_constraint", "fall_constraint", "cell_rise", "cell_fall", "rise_transition"):
                timing.tables[key] = value
            else:
                setattr(timing, key, value)
    return change


@pytest.mark.parametrize("change, message", [
    (_set("D", "setup_rising", rise_constraint=_constraint(31e-12)[:3]),
     "sg13g2_dfrbp_1 pin D CLK setup_rising rise_constraint: 3 rows, but index_1 holds 4"),
    (_set("D", "hold_rising", fall_constraint=[row[:3] for row in _constraint(1e-12)]),
     "sg13g2_dfrbp_1 pin D CLK hold_rising fall_constraint: row 1 holds 3 values, but index_2 holds 4"),
    (_set("Q", "rising_edge", cell_rise=_grid_table(51e-12, 2, 3)),
     "sg13g2_dfrbp_1 pin Q CLK rising_edge cell_rise: 2 rows, but index_1 holds 3"),
    (_set("CLK", "min_pulse_width", rise_constraint=_pulse(91e-12)[:3]),
     "sg13g2_dfrbp_1 pin CLK CLK min_pulse_width rise_constraint: 3 values, but its index holds 4"),
    (_set("CLK", "min_pulse_width", rise_constraint=[_pulse(91e-12)] * 4),
     "sg13g2_dfrbp_1 pin CLK CLK min_pulse_width rise_constraint: a table over one index holds rows"),
    (_set("D", "setup_rising", slews=(-1e-12,) + CONSTRAINED[1:]),
     "sg13g2_dfrbp_1 pin D CLK setup_rising: the constrained pin transition index holds a negative value"),
    (_set("D", "setup_rising", related_slews=RELATED[:3] + (float("nan"),)),
     "sg13g2_dfrbp_1 pin D CLK setup_rising: the related pin transition index holds nan"),
    (_set("RESET_B", "min_pulse_width", slews=CONSTRAINED[:3] + (float("inf"),)),
     "sg13g2_dfrbp_1 pin RESET_B RESET_B min_pulse_width: the constrained pin transition index holds inf"),
    (_set("Q", "rising_edge", slews=(10e-12, float("inf"), 1e-9)),
     "sg13g2_dfrbp_1 pin Q CLK rising_edge: the slew index holds inf"),
    (_set("Q", "rising_edge", loads=(1e-15, float("nan"), 100e-15)),
     "sg13g2_dfrbp_1 pin Q CLK rising_edge cell_rise: the load index holds nan"),
    (_set("D", "setup_rising", cell_rise=_grid_table(51e-12, 4, 4)),
     "sg13g2_dfrbp_1 pin D CLK setup_rising: a constraint group cannot hold a cell_rise table"),
    (_set("CLK", "min_pulse_width", rise_transition=_pulse(1e-12)),
     "sg13g2_dfrbp_1 pin CLK CLK min_pulse_width: a constraint group cannot hold a rise_transition table"),
    (_set("Q", "rising_edge", rise_constraint=_grid_table(51e-12, 3, 3)),
     "sg13g2_dfrbp_1 pin Q CLK rising_edge: a delay group cannot hold a rise_constraint table"),
    (_set("D", "hold_rising", sense="positive_unate"),
     "sg13g2_dfrbp_1 pin D CLK hold_rising: a constraint group has no timing_sense, but positive_unate is given"),
    (_set("Q", "clear", sense=None), "sg13g2_dfrbp_1 pin Q RESET_B clear: a delay group needs a timing_sense"),
    (_set("RESET_B", "recovery_rising", loads=LOADS),
     "sg13g2_dfrbp_1 pin RESET_B CLK recovery_rising: a constraint group has no load index"),
    (_set("CLK", "min_pulse_width", related_slews=RELATED),
     "sg13g2_dfrbp_1 pin CLK CLK min_pulse_width: a min_pulse_width group has no related pin transition index"),
    (_set("D", "setup_rising", rise_constraint=[[float("nan")] * 4] * 4),
     "sg13g2_dfrbp_1 pin D CLK setup_rising rise_constraint: a value is nan"),
    (_set("RESET_B", "removal_rising", tables={}),
     "sg13g2_dfrbp_1 pin RESET_B CLK removal_rising: a constraint group needs a rise_constraint or fall_constraint"),
])
def test_a_group_that_cannot_be_written_is_named(change, message):
    with pytest.raises(WriterError, match=re.escape(message)):
        _flop_text([_with(change), _inverter()])


@pytest.mark.parametrize("state, message", [
    (StateGroup("statetable", ("IQ", "IQN"), ()), "sg13g2_dfrbp_1: state group 'statetable' is neither ff nor latch"),
    (StateGroup("ff", ("IQ",), FF.attributes), "sg13g2_dfrbp_1 ff group: its variables ('IQ',) are not two names"),
    (StateGroup("ff", ("IQ", "IQN"), FF.attributes + (("enable", '"CLK"'),)),
     "sg13g2_dfrbp_1 ff group: enable is no attribute of ff"),
    (StateGroup("ff", ("IQ", "IQN"), FF.attributes + (("clear", '"!RESET_B"'),)),
     "sg13g2_dfrbp_1 ff group: clear is given twice"),
    (StateGroup("ff", ("IQ", "IQN"), (("clocked_on", '"CLK";'), ("next_state", '"D"'))),
     "sg13g2_dfrbp_1 ff group clocked_on: '\"CLK\";' cannot be written"),
    (StateGroup("ff", ("IQ", "IQN"), (("clocked_on", '""'), ("next_state", '"D"'))),
     "sg13g2_dfrbp_1 ff group clocked_on: '\"\"' cannot be written"),
])
def test_a_state_group_that_cannot_be_written_is_named(state, message):
    with pytest.raises(WriterError, match=re.escape(message)):
        _flop_text([_flop(state)])


def test_an_unknown_nextstate_type_is_named():
    def change(model):
        model.pins[3].nextstate_type = '"data"'
    with pytest.raises(WriterError, match=re.escape("sg13g2_dfrbp_1 pin D: nextstate_type '\"data\"' is none of")):
        _flop_text([_with(change)])


def test_a_second_constraint_index_of_one_shape_gets_its_own_template():
    model = _with(_set("RESET_B", "recovery_rising", related_slews=(10e-12, 100e-12, 1e-9, 3e-9)))
    written = _flop_text([model])
    assert written.count("lu_table_template (constraint_template_4x4") == 2
    assert "lu_table_template (constraint_template_4x4_2) {" in written
    recovery = written.split("timing_type : recovery_rising;", 1)[1].split("}", 1)[0]
    assert "rise_constraint (constraint_template_4x4_2)" in recovery


# The kit's sequential logic

def test_sequential_logic_of_the_kit_flop():
    logic = sequential_logic(find_kit(), "sg13g2_dfrbp_1")
    assert logic.state == StateGroup("ff", ("IQ", "IQN"),
                                     (("clear", '"!RESET_B"'), ("clocked_on", '"CLK"'), ("next_state", '"D"')))
    assert logic.state.value("clocked_on") == "CLK" and logic.state.value("preset") is None
    assert logic.clocks == ("CLK",)
    assert logic.nextstate_types == (("D", "data"),) and logic.nextstate_type("D") == "data"
    assert logic.nextstate_type("RESET_B") is None
    delay = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    both = ("rise_constraint", "fall_constraint")
    assert [(t.pin, t.related_pin, t.timing_type, t.timing_sense, t.tables) for t in logic.timings] == [
        ("Q", "CLK", "rising_edge", "non_unate", delay),
        ("Q", "RESET_B", "clear", "positive_unate", ("cell_fall", "fall_transition")),
        ("Q_N", "CLK", "rising_edge", "non_unate", delay),
        ("Q_N", "RESET_B", "preset", "negative_unate", ("cell_rise", "rise_transition")),
        ("CLK", "CLK", "min_pulse_width", None, both),
        ("D", "CLK", "hold_rising", None, both),
        ("D", "CLK", "setup_rising", None, both),
        ("RESET_B", "CLK", "recovery_rising", None, ("rise_constraint",)),
        ("RESET_B", "CLK", "removal_rising", None, ("rise_constraint",)),
        ("RESET_B", "RESET_B", "min_pulse_width", None, ("fall_constraint",))]
    assert {t.when for t in logic.timings} == {None}


def test_sequential_logic_of_the_kit_latch():
    logic = sequential_logic(find_kit(), "sg13g2_dlhq_1")
    assert logic.state == StateGroup("latch", ("IQ", "IQN"), (("data_in", '"D"'), ("enable", '"GATE"')))
    assert logic.clocks == ("GATE",) and logic.nextstate_types == ()
    assert [(t.pin, t.related_pin, t.timing_type, t.timing_sense) for t in logic.timings] == [
        ("Q", "D", "combinational", "positive_unate"), ("Q", "GATE", "rising_edge", "non_unate"),
        ("D", "GATE", "hold_falling", None), ("D", "GATE", "setup_falling", None),
        ("GATE", "GATE", "min_pulse_width", None)]


def test_a_combinational_cell_has_no_sequential_logic():
    assert sequential_logic(find_kit(), "sg13g2_inv_1") is None
    assert sequential_logic(find_kit(), "sg13g2_ebufn_2") is None


def test_a_cell_with_a_statetable_or_missing_from_the_kit_is_named():
    kit = find_kit()
    with pytest.raises(KitError, match=re.escape(f"{kit.typ_liberty}: cell sg13g2_lgcp_1: holds a statetable group")):
        sequential_logic(kit, "sg13g2_lgcp_1")
    with pytest.raises(KitError, match=re.escape(f"{kit.typ_liberty}: no cell (sg13g2_dfrbp_9) group")):
        sequential_logic(kit, "sg13g2_dfrbp_9")


GARBLED = Path(__file__).parent / "cases" / "sequential_garbled.lib"


def test_a_good_flop_beside_the_garbled_groups_reads():
    logic = sequential_logic(SimpleNamespace(typ_liberty=GARBLED), "good_flop")
    assert logic.state == StateGroup("ff", ("IQ", "IQN"), (("clocked_on", '"CLK"'), ("next_state", '"D"')))
    assert logic.clocks == ("CLK",) and logic.nextstate_types == (("D", "data"),) and logic.timings == ()


@pytest.mark.parametrize("cell, message", [
    ("one_variable", "cell one_variable: ff group: needs two variable names, not (IQ)"),
    ("no_next_state", "cell no_next_state: ff group: has no next_state"),
    ("empty_value", "cell empty_value: ff group: clocked_on does not read as one value"),
    ("complex_attribute", "cell complex_attribute: ff group: clocked_on does not read as one value"),
    ("latch_with_a_clock", "cell latch_with_a_clock: latch group: clocked_on is no attribute of latch"),
    ("two_state_groups", "cell two_state_groups: holds 2 state groups (ff, latch), not one"),
    ("nested_group", "cell nested_group: ff group: holds a pin group"),
    ("missing_colon", "cell (missing_colon) does not parse as Liberty"),
])
def test_a_garbled_state_group_names_the_file_and_cell(cell, message):
    with pytest.raises(KitError, match=re.escape(f"{GARBLED}: {message}")):
        sequential_logic(SimpleNamespace(typ_liberty=GARBLED), cell)
