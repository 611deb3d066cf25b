import os
import subprocess

import pytest
from liberty.parser import parse_liberty

from isochron.corners import Corner
from isochron.kit import find_kit
from isochron.liberty import writer
from isochron.liberty.reader import text
from isochron.liberty.header import read_header
from isochron.liberty.writer import CellModel, Pin, Timing, library_text, write_atomic

SLEWS = (10e-12, 100e-12, 1e-9)
LOADS = (1e-15, 10e-15, 100e-15)


def _table(first):
    return [[first * (1 + i) + 10e-12 * j for j in range(3)] for i in range(3)]


def _inverter():
    timing = Timing("A", "negative_unate", tables={"cell_rise": _table(20e-12), "rise_transition": _table(30e-12),
                                                   "cell_fall": _table(15e-12), "fall_transition": _table(25e-12)})
    pins = [Pin("A", "input", rise_capacitance=2.1e-15, fall_capacitance=1.9e-15,
                rise_range=(2.0e-15, 2.2e-15), fall_range=(1.8e-15, 2.0e-15)),
            Pin("Y", "output", function="!A", max_capacitance=300e-15, timings=[timing])]
    return CellModel("sg13g2_inv_1", 5.4432, pins, SLEWS, LOADS)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    header = read_header(find_kit().typ_liberty)
    corner = Corner("tt_1p20V_25C", "mos_tt", 1.2, 25.0, "nominal", "new")
    path = tmp_path_factory.mktemp("liberty") / "probe_tt_1p20V_25C.lib"
    write_atomic(path, library_text("probe_tt_1p20V_25C", header, corner, [_inverter()], "written by a test"))
    return path


def test_table_reads_back_in_library_units(library):
    group = parse_liberty(library.read_text())
    cell = group.get_group("cell", "sg13g2_inv_1")
    timing = cell.get_group("pin", "Y").get_groups("timing")[0]
    table = timing.get_group("cell_rise")
    template = group.get_group("lu_table_template", text(table.args[0]))
    assert template.get_array("index_1")[0] == pytest.approx([0.01, 0.1, 1.0])
    assert template.get_array("index_2")[0] == pytest.approx([0.001, 0.01, 0.1])
    assert table.get("index_1") is None
    assert table.get_array("values")[1][2] == pytest.approx(0.06)
    assert cell.get_group("pin", "A")["rise_capacitance"] == pytest.approx(0.0021)


def test_opensta_reads_without_warnings(library, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nreport_lib_cell probe_tt_1p20V_25C/sg13g2_inv_1\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    said = run.stdout + run.stderr
    assert run.returncode == 0, said
    assert "A -> Y" in said
    assert not [line for line in said.splitlines() if "Warning" in line or "Error" in line], said


def test_yosys_reads(library):
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {library}"], capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr


def test_failed_write_leaves_the_old_file(tmp_path, monkeypatch):
    path = tmp_path / "old.lib"
    path.write_text("library (old) {\n}\n")

    def refuse(source, target):
        raise OSError("disk full")

    monkeypatch.setattr(writer.os, "replace", refuse)
    with pytest.raises(OSError, match="disk full"):
        write_atomic(path, "library (new) {\n}\n")
    assert path.read_text() == "library (old) {\n}\n"


def test_write_leaves_no_temporary_file(tmp_path):
    path = tmp_path / "new.lib"
    write_atomic(path, "library (new) {\n}\n")
    assert os.listdir(tmp_path) == ["new.lib"]
    assert path.read_text() == "library (new) {\n}\n"


def test_each_index_pair_gets_its_own_template(tmp_path):
    header = read_header(find_kit().typ_liberty)
    corner = Corner("tt_1p20V_25C", "mos_tt", 1.2, 25.0, "nominal", "new")
    wide = _inverter()
    wide.name, wide.loads = "sg13g2_inv_wide", (1e-15, 100e-15, 2.4e-12)
    path = tmp_path / "two.lib"
    write_atomic(path, library_text("two", header, corner, [_inverter(), wide], "written by a test"))

    group = parse_liberty(path.read_text())
    tables = {text(cell.args[0]): text(cell.get_group("pin", "Y").get_groups("timing")[0].get_group("cell_rise").args[0])
              for cell in group.get_groups("cell")}
    assert tables == {"sg13g2_inv_1": "delay_template_3x3", "sg13g2_inv_wide": "delay_template_3x3_2"}
    second = group.get_group("lu_table_template", "delay_template_3x3_2")
    assert second.get_array("index_2")[0] == pytest.approx([0.001, 0.1, 2.4])


def test_table_values_keep_four_significant_digits_and_round_by_at_most_half_a_unit():
    import re
    values = [[1.23456789e-11, 9.87654e-10], [2.5e-12, 1.99995e-9]]
    text = "\n".join(writer._table("cell_rise", "delay_template_2x2", values, 0))
    # Value rows carry no space after a comma, which OpenSTA and Yosys read alike.
    assert '"0.01235,0.9877"' in text
    assert '"0.0025,2"' in text
    written = [float(number) for row in re.findall(r'"([^"]*)"', text) for number in row.split(",")]
    assert len(written) == 4
    for value, back in zip([value for row in values for value in row], written):
        assert abs(back * 1e-9 - value) <= 0.0005 * value


@pytest.mark.parametrize("edge, low, high, ok", [
    ("rise", 2.1e-15, 2.2e-15, True),    # the value at the range's bottom
    ("rise", 2.0e-15, 2.1e-15, True),    # and at its top
    ("rise", 2.1001e-15, 2.2e-15, False),
    ("fall", 1.8e-15, 1.8999e-15, False),
])
def test_a_written_value_outside_its_range_fails(edge, low, high, ok):
    header = read_header(find_kit().typ_liberty)
    corner = Corner("tt_1p20V_25C", "mos_tt", 1.2, 25.0, "nominal", "new")
    model = _inverter()
    setattr(model.pins[0], f"{edge}_range", (low, high))
    if ok:
        library_text("probe", header, corner, [model], "written by a test")
        return
    with pytest.raises(writer.WriterError, match=f"sg13g2_inv_1 pin A: {edge}_capacitance .* lies outside its range"):
        library_text("probe", header, corner, [model], "written by a test")
