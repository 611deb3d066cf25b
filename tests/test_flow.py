import os
import subprocess
from pathlib import Path

import pytest

from isochron.kit import find_kit
from isochron.wires import flow
from isochron.wires.flow import FlowError, counter_width, place, read_table, synthesise
from isochron.wires.run import problems
from isochron.wires.wireload import MIN_NETS, check_distinct, fit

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
    assert instances == 120
    assert sum(not net.port for net in first) == 88
    assert sum(net.port for net in first) == 35
    check_distinct(first, second)
    # Fanouts 1 and 4 hold 65 and 17 internal nets, every other fanout fewer than ten
    assert sorted(fit(first).lengths) == sorted(fit(second).lengths) == [1, 4]
    assert fit(first).counts == {1: 65, 4: 17}
    assert max(fit(first).excluded.values()) < MIN_NETS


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


def test_counter_that_yosys_cannot_read_fails_with_the_file_named(tmp_path):
    with pytest.raises(FlowError, match=r"counter_garbled\.v: Yosys cannot read or map the counter: '.*ERROR"):
        synthesise(tmp_path, source=CASES / "counter_garbled.v")
    assert not (tmp_path / "counter.v").exists()


def test_missing_counter_source_fails(tmp_path):
    with pytest.raises(FlowError, match=r"no_such_counter\.v: counter source is missing"):
        synthesise(tmp_path, source=tmp_path / "no_such_counter.v")


def test_counter_width_is_read_from_its_count_port(tmp_path):
    assert counter_width() == 32
    other = tmp_path / "counter.v"
    other.write_text("module counter (input wire clk, output wire [7:0] value);\nendmodule\n")
    with pytest.raises(FlowError, match=r"counter\.v: no 'output reg \[N:0\] count' port"):
        counter_width(other)
    with pytest.raises(FlowError, match=r"missing\.v: cannot be read"):
        counter_width(tmp_path / "missing.v")


@pytest.mark.parametrize("median, failed", [(0.1001, True), (0.10, False)])
def test_wire_load_gate_just_past_its_bound_fails_the_run(median, failed):
    check = {"passed": True, "worst": {}, "swap_seen": True, "swap_least": {}}
    summary = {"corner": "c", "pi_check": check, "wire_load": {"passed": median <= 0.10, "median": median, "bound": 0.10}}
    found = problems(summary)
    assert bool(found) is failed
    if failed:
        assert "10.01 % over fanouts, past the bound of 10 %" in found[0]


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
    assert len(slots) == 35 and len({tuple(slot[1:]) for slot in slots}) == 35
    assert first.instances == 120

    # Yosys and global_placement are deterministic, so a change here means the tools or scripts changed
    # and the fixtures must be written again.
    assert first.table.read_text() == (FIXTURES / "nets_first.txt").read_text()
    assert second.table.read_text() == (FIXTURES / "nets_second.txt").read_text()
