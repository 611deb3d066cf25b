import os
import subprocess
from pathlib import Path

import pytest

from isochron.kit import find_kit
from isochron.wires import flow
from isochron.wires.flow import FlowError, place, read_table, synthesise
from isochron.wires.wireload import check_distinct, fit

CASES = Path("tests/cases")
FIXTURES = Path("tests/fixtures/counter")


# Table reading

def test_garbled_row_names_file_and_line():
    with pytest.raises(FlowError, match=r"wireload_garbled\.txt, line 4: net row has 6 fields"):
        read_table(CASES / "wireload_garbled.txt")


def test_net_without_pins_is_an_error():
    with pytest.raises(FlowError, match=r"wireload_no_pins\.txt, line 3: net _001_ has no pins"):
        read_table(CASES / "wireload_no_pins.txt")


def test_table_without_end_line_is_cut_short():
    with pytest.raises(FlowError, match="no end line"):
        read_table(CASES / "wireload_cut_short.txt")


def test_fixture_tables():
    first, instances = read_table(FIXTURES / "nets_first.txt")
    second, _ = read_table(FIXTURES / "nets_second.txt")
    assert instances == 61
    assert sum(not net.port for net in first) == 45
    assert sum(net.port for net in first) == 19
    check_distinct(first, second)
    assert sorted(fit(first).lengths) == sorted(fit(second).lengths) == [1, 2, 4]


# OpenROAD table writer

def test_three_pin_net_by_hand(tmp_path):
    kit = find_kit()
    table = tmp_path / "nets.txt"
    environment = os.environ | {"ISOCHRON_NETS_TCL": str(flow.FLOW / "nets.tcl"),
                                "ISOCHRON_TECH_LEF": str(kit.tech_lef),
                                "ISOCHRON_CELL_LEF": str(kit.lef), "ISOCHRON_TABLE": str(table)}
    done = subprocess.run([flow.OPENROAD, "-no_init", "-no_splash", "-exit", str(CASES / "wireload_three_pins.tcl")],
                          capture_output=True, text=True, timeout=120, env=environment)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = table.read_text().splitlines()

    # Pin centres (9.6, 0.36), (0.36, 21) and (39.64, 29.4) span 39.28 by 29.04 um.
    assert "a 2 1 3 68.3200" in rows
    assert "empty 0 0 0 -" in rows
    with pytest.raises(FlowError, match=rf"line {rows.index('empty 0 0 0 -') + 1}: net empty has no pins"):
        read_table(table)


# Tool runs

def test_missing_tool(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "YOSYS", "isochron-no-such-yosys")
    with pytest.raises(FlowError, match="not on PATH"):
        synthesise(tmp_path)


def test_failing_tool_gives_its_last_output(tmp_path):
    with pytest.raises(FlowError, match=r"(?s)openroad exited with status 1\. Last output:.*missing\.v"):
        place(tmp_path / "missing.v", tmp_path)


def test_real_flow_matches_the_fixtures(tmp_path):
    netlist = synthesise(tmp_path / "synth")
    first = place(netlist, tmp_path / "first")
    second = place(netlist, tmp_path / "second", pin_seed=flow.PIN_SEED, slots=tmp_path / "first" / "slots.txt")
    check_distinct(first.nets, second.nets)

    # Only the order of the ports moves: the second placement fills the first one's slots.
    slots = [line.split() for line in (tmp_path / "first" / "slots.txt").read_text().splitlines()]
    assert len(slots) == 19 and len({tuple(slot[1:]) for slot in slots}) == 19
    assert first.instances == 61

    # Yosys and global_placement are deterministic, so a change here means the tools or scripts changed
    # and the fixtures must be written again.
    assert first.table.read_text() == (FIXTURES / "nets_first.txt").read_text()
    assert second.table.read_text() == (FIXTURES / "nets_second.txt").read_text()
