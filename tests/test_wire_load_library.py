import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from isochron.corners import Corner, load_corners
from isochron.kit import find_kit
from isochron.liberty.header import read_header
from isochron.liberty.writer import library_text, write_atomic
from isochron.wires import mapped
from isochron.wires.flow import FlowError
from isochron.wires.layers import corner_layers
from isochron.wires.wireload import WireLoadError, WireLoadFit, corner_group, model_text, read_length, read_model
from test_writer import _inverter

CORNER = "ss_1p08V_150C"


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "wire_load.toml"
    path.write_text(model_text(WireLoadFit({1: 2.5, 2: 6.0, 4: 17.0}, {1: 30, 2: 4, 4: 6}, {}, 4.75), "a test"))
    return path


@pytest.fixture(scope="module")
def library(tmp_path_factory, model):
    kit = find_kit()
    corner = load_corners("corners.toml", kit)[CORNER]
    path = tmp_path_factory.mktemp("liberty") / "wired.lib"
    write_atomic(path, library_text("wired", read_header(kit.typ_liberty), corner, [_inverter()], "a test",
                                    corner_group(model, corner_layers(kit, corner))))
    return path


def test_model_reads_back(model):
    assert read_model(model) == ("isochron_counter", {1: 2.5, 2: 6.0, 4: 17.0}, 4.75)


def test_group_resistance_and_capacitance_by_hand(library):
    # At ss_1p08V_150C (hrhc, 150 C) Metal2 and Metal3 have the same sheet, 103 milliohm over 0.2 um,
    # times 1 + 3500 ppm/K (150 - 27 C). Their capacitances with one neighbour are 262.7 and 308.4 aF/um.
    group = parse_liberty(library.read_text())
    assert str(group["default_wire_load"]).strip('"') == "isochron_counter"
    found = group.get_group("wire_load", "isochron_counter")
    assert float(found["resistance"]) == pytest.approx(0.103 / 0.2 * (1 + 3500e-6 * 123) / 1e3, rel=1e-5, abs=0)
    assert float(found["capacitance"]) == pytest.approx((262.68 + 308.43) / 2 * 1e-6, rel=1e-3, abs=0)
    lengths = [list(attribute.value) for attribute in found.attributes if attribute.name == "fanout_length"]
    assert lengths == [[1, 2.5], [2, 6], [4, 17]]


def test_opensta_reads_the_group_without_a_warning(library, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    said = run.stdout + run.stderr
    assert run.returncode == 0 and not [line for line in said.splitlines() if "Warning" in line], said


# A fanout-3 net in the last interval of the table, and a fanout-6 net past it
FANOUT_NETLIST = """module top (a, y1, y2, y3, z1, z2, z3, z4, z5, z6);
  input a;
  output y1, y2, y3, z1, z2, z3, z4, z5, z6;
  wire three, six;
  sg13g2_inv_1 d3 (.A(a), .Y(three));
  sg13g2_inv_1 d6 (.A(a), .Y(six));
""" + "".join(f"  sg13g2_inv_1 y{index} (.A(three), .Y(y{index}));\n" for index in range(1, 4)) + \
    "".join(f"  sg13g2_inv_1 z{index} (.A(six), .Y(z{index}));\n" for index in range(1, 7)) + "endmodule\n"


@pytest.mark.parametrize("net, fanout", [("three", 3), ("six", 6)])
def test_opensta_reads_the_table_as_read_length_does(library, tmp_path, net, fanout):
    (tmp_path / "top.v").write_text(FANOUT_NETLIST)
    script = tmp_path / "net.tcl"
    script.write_text(f"read_liberty {library}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                      "set_wire_load_model -name isochron_counter\nset_wire_load_mode top\n"
                      f"report_net -digits 6 {net}\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    found = re.search(r"Wire capacitance: ([\d.]+)-([\d.]+)", run.stdout)
    assert run.returncode == 0 and found, run.stdout + run.stderr
    capacitance = float(parse_liberty(library.read_text()).get_group("wire_load", "isochron_counter")["capacitance"])
    length, _ = read_length({1: 2.5, 2: 6.0, 4: 17.0}, 4.75, fanout)
    assert length == pytest.approx({3: 11.5, 6: 26.5}[fanout])
    assert float(found.group(2)) == pytest.approx(length * capacitance, rel=2e-4, abs=0)


def test_every_corner_has_a_committed_library_and_a_sample():
    assert len(list(Path("lib").glob("*.lib")) + list(Path("lib/reference").glob("*.lib"))) == 6
    assert len(list(Path("lib/sample").glob("*.lib"))) == 2


@pytest.mark.parametrize("path", sorted(Path("lib").glob("*.lib")) + sorted(Path("lib/reference").glob("*.lib"))
                         + sorted(Path("lib/sample").glob("*.lib")), ids=str)
def test_every_committed_library_carries_the_committed_model(path):
    kit = find_kit()
    corner = load_corners("corners.toml", kit)[path.stem]
    name, group = corner_group("lib/wire_load.toml", corner_layers(kit, corner))
    text = path.read_text()
    assert f'default_wire_load : "{name}";' in text
    assert "".join(f"  {line}\n" for line in group.splitlines()) in text


@pytest.mark.parametrize("change, words", [('"2" = 6', '"two" = 6'), ("slope = 4.75", "slope = -1"),
                                            ('"4" = 17', '"4" = 0'), ("slope = 4.75", "slope = 4.75 ]")])
def test_garbled_model_fails_with_the_file_named(tmp_path, model, change, words):
    bad = tmp_path / "bad.toml"
    text = model.read_text()
    assert change in text
    bad.write_text(text.replace(change, words))
    with pytest.raises(WireLoadError, match="bad.toml|isochron_counter"):
        read_model(bad)


def test_missing_model_fails(tmp_path):
    with pytest.raises(WireLoadError, match="missing.toml: cannot be read"):
        read_model(tmp_path / "missing.toml")


def test_committed_library_maps_and_times_longer_with_its_wire_load(tmp_path):
    found = mapped.mapped_timing(f"lib/{CORNER}.lib", tmp_path)
    assert found["wire_load"] == "isochron_counter"
    assert "sg13g2_inv_1" in found["cells"]
    assert found["with"]["arrival"] > found["without"]["arrival"] > 0


def test_library_without_a_wire_load_is_refused(tmp_path):
    kit = find_kit()
    corner = Corner("c", "mos_tt", 1.2, 25.0, "nominal", "new")
    path = tmp_path / "plain.lib"
    write_atomic(path, library_text("plain", read_header(kit.typ_liberty), corner, [_inverter()], "a test"))
    with pytest.raises(FlowError, match="plain.lib: no default_wire_load"):
        mapped.wire_load_name(path)


def test_opensta_warning_fails_the_mapped_timing(library, tmp_path, monkeypatch):
    script = tmp_path / "warn.tcl"
    script.write_text('puts "Warning: a made-up warning"\nputs "isochron report none"\nputs "isochron report wire_load"\n'
                      'puts "isochron end"\n')
    monkeypatch.setattr(mapped, "TIME_SCRIPT", script)
    with pytest.raises(FlowError, match="OpenSTA says 'Warning: a made-up warning'"):
        mapped.time_design(library, tmp_path / "none.v", tmp_path)


def test_unfinished_opensta_report_fails(library, tmp_path, monkeypatch):
    script = tmp_path / "short.tcl"
    script.write_text('puts "isochron report none"\n')
    monkeypatch.setattr(mapped, "TIME_SCRIPT", script)
    with pytest.raises(FlowError, match="stopped before both reports"):
        mapped.time_design(library, tmp_path / "none.v", tmp_path)
