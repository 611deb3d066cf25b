from pathlib import Path
from types import SimpleNamespace

import pytest

from isochron.arcs import capacitance as cap
from isochron.arcs.capacitance import CapacitanceError
from isochron.arcs.chosen import CHOICES, choice, run_slews
from isochron.arcs.pins import pin_fits, pin_report
from isochron.corners import load_corners
from isochron.kit import find_kit
from isochron.liberty.header import read_header
from isochron.liberty.writer import CellModel, Pin, library_text
from isochron.spice.bench import Bench
from isochron.stimulus.driver import driver_fields, find_edge

CASES = Path(__file__).parent / "cases"
CORNER = "tt_1p20V_25C"
WRITTEN = choice(CORNER).written
PORTS = ["A", "VDD", "VSS"]
EDGES = ("rise", "fall")
PLAIN = 3e-15


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    kit = find_kit()
    corner = load_corners(Path(__file__).parent.parent / "corners.toml", kit)[CORNER]
    header = read_header(kit.typ_liberty)
    bench = Bench(kit, tmp_path_factory.mktemp("pincap"), None, "test")
    bench.use("driver", "driver.sp", **driver_fields(kit, corner))
    condition = WRITTEN.condition
    edges = {direction: {condition.slew: find_edge(bench, corner, direction, condition.slew)[0]}
             for direction in EDGES}
    return SimpleNamespace(kit=kit, corner=corner, header=header, bench=bench, condition=condition, edges=edges)


def _args(setup):
    return setup.bench, setup.kit, setup.corner, setup.header, setup.edges, setup.condition


@pytest.fixture(scope="module")
def sweeps(setup):
    found = {}
    for direction in EDGES:
        capacitors, delays, slews, _, _ = cap.sweep(*_args(setup), direction)
        found[direction] = (capacitors, delays, slews)
    return found


def _pin(setup, name, cell=None):
    found, _, _ = cap.pin_runs(*_args(setup), cell or f"isochron_{name}", PORTS, "A", ["A"], [], [()],
                               extra=str(CASES / f"{name}.sp"))
    return found


@pytest.fixture(scope="module")
def plain(setup):
    return _pin(setup, "plain_capacitor")


@pytest.fixture(scope="module")
def gate(setup):
    return _pin(setup, "nmos_gate")


def _fitted(sweeps, found, kind="joint"):
    return {direction: cap.fit(*sweeps[direction], found[((), direction)]["delay"], found[((), direction)]["slew"],
                               kind)
            for direction in EDGES}


# plain capacitor

# pytest.approx adds a 1e-12 absolute tolerance by default, which would swallow farads and seconds, so every
# comparison here passes abs=0.
@pytest.mark.parametrize("kind", cap.FITS)
@pytest.mark.parametrize("direction", EDGES)
def test_plain_capacitor_fits_back_to_its_value(sweeps, plain, kind, direction):
    run = plain[((), direction)]
    value = cap.fit(*sweeps[direction], run["delay"], run["slew"], kind, "isochron_plain_capacitor A")
    print(f"plain capacitor {direction} {kind}: {value * 1e15:.4f} fF")
    assert value == pytest.approx(PLAIN, rel=0.01, abs=0)


# second bench on the NMOS gate

def _bench_rows(setup, gate, rise, fall):
    entry = Pin("A", "input", rise_capacitance=rise, fall_capacitance=fall, rise_range=(rise, rise),
                fall_range=(fall, fall))
    model = CellModel("isochron_nmos_gate", 1.0, [entry], (100e-12,), (1e-15,))
    text = library_text("probe", setup.header, setup.corner, [model], "second bench probe")
    written = cap.written_values(text)[("isochron_nmos_gate", "A")]
    rows = []
    for direction in EDGES:
        found, _ = cap.capacitor_run(*_args(setup), direction, written[direction])
        rows.append(cap.bench_row("isochron_nmos_gate", "A", direction, written[direction], found["delay"],
                                  [((), gate[((), direction)]["delay"])]))
    return rows


def _show(case, rows):
    for row in rows:
        print(f"{case} {row['edge']}: {row['written'] * 1e15:.4g} fF, {row['capacitor_delay'] * 1e12:.2f} ps "
              f"against {row['pin_delay'] * 1e12:.2f} ps, ratio {row['ratio']:.3f}")


def test_nmos_gate_edges_differ_beyond_the_tolerance(sweeps, gate):
    values = _fitted(sweeps, gate)
    shifts = []
    for direction, other in zip(EDGES, reversed(EDGES)):
        capacitors, delays, _ = sweeps[direction]
        shift = abs(cap.capacitor_delay(capacitors, delays, values[other])
                    - cap.capacitor_delay(capacitors, delays, values[direction]))
        shifts.append(shift / cap.bench_limit(gate[((), direction)]["delay"]))
    print(f"nmos gate: rise {values['rise'] * 1e15:.4g} fF, fall {values['fall'] * 1e15:.4g} fF, "
          f"swap shifts {shifts[0]:.2f} and {shifts[1]:.2f} of the limit")
    assert max(shifts) > 1


def test_second_bench_passes_the_fitted_values(setup, sweeps, gate):
    values = _fitted(sweeps, gate)
    rows = _bench_rows(setup, gate, values["rise"], values["fall"])
    _show("fitted", rows)
    assert [row["written"] for row in rows] == pytest.approx([values["rise"], values["fall"]], rel=1e-4, abs=0)
    assert not cap.bench_misses(rows)


def test_second_bench_fails_swapped_edges(setup, sweeps, gate):
    values = _fitted(sweeps, gate)
    rows = _bench_rows(setup, gate, values["fall"], values["rise"])
    _show("swapped", rows)
    assert cap.bench_misses(rows)


def test_second_bench_fails_a_doubled_value(setup, sweeps, gate):
    values = _fitted(sweeps, gate)
    rows = _bench_rows(setup, gate, 2 * values["rise"], 2 * values["fall"])
    _show("doubled", rows)
    assert len(cap.bench_misses(rows)) == 2


# sweep lookup against a direct run

@pytest.mark.parametrize("direction", EDGES)
def test_sweep_delay_matches_a_direct_run_off_the_sweep(setup, sweeps, direction):
    value = 7e-15
    assert value not in sweeps[direction][0]
    capacitors, delays, _ = sweeps[direction]
    direct = cap.capacitor_run(*_args(setup), direction, value)[0]["delay"]
    read = cap.capacitor_delay(capacitors, delays, value)
    other = cap.capacitor_delay(*sweeps["fall" if direction == "rise" else "rise"][:2], value)
    doubled = cap.capacitor_delay(capacitors, delays, 2 * value)
    print(f"{direction} at 7 fF: sweep {read * 1e12:.3f} ps, direct {direct * 1e12:.3f} ps, "
          f"other edge {other * 1e12:.3f} ps, doubled {doubled * 1e12:.3f} ps")
    assert read == pytest.approx(direct, rel=0.002, abs=0)
    assert abs(other - direct) > 10 * 0.002 * direct
    assert abs(doubled - direct) > 10 * 0.002 * direct


# bench rows and limits

def _row(capacitor_delay, real):
    return cap.bench_row("cell", "A", "rise", 1e-15, capacitor_delay, [((), real)])


@pytest.mark.parametrize("real, inside, outside", [
    (100e-12, 104.99e-12, 105.01e-12),
    (100e-12, 95.01e-12, 94.99e-12),
    (20e-12, 21.99e-12, 22.01e-12),
    (20e-12, 18.01e-12, 17.99e-12),
])
def test_bench_limit_edges(real, inside, outside):
    assert cap.bench_limit(real) == pytest.approx(max(0.05 * real, 2e-12), rel=1e-9, abs=0)
    assert _row(inside, real)["ratio"] < 1
    assert _row(outside, real)["ratio"] > 1
    assert cap.bench_misses([_row(inside, real), _row(outside, real)]) == [_row(outside, real)]


def test_bench_row_holds_the_mean_of_side_states():
    row = cap.bench_row("cell", "A", "fall", 1e-15, 100e-12, [((("B", 0),), 90e-12), ((("B", 1),), 110e-12)])
    assert row["pin_delay"] == pytest.approx(100e-12, rel=1e-9, abs=0)
    assert row["pin_delays"] == pytest.approx([90e-12, 110e-12], rel=1e-9, abs=0)
    assert row["ratio"] == pytest.approx(0)


def test_worst_row_in_either_order():
    small, large = _row(101e-12, 100e-12), _row(104e-12, 100e-12)
    assert cap.worst_row([small, large]) is large
    assert cap.worst_row([large, small]) is large
    with pytest.raises(CapacitanceError):
        cap.worst_row([])


# fit on a synthetic sweep

CAPACITORS = [1e-15, 2e-15, 5e-15, 10e-15, 15e-15, 20e-15, 40e-15]
DELAYS = [5e-12 / 1e-15 * value for value in CAPACITORS]
SLEWS = [8e-12 / 1e-15 * value for value in CAPACITORS]


def test_joint_fit_lies_between_delay_and_slew():
    # The delay asks for 10 fF and the slew for 15 fF, and least relative squares on the straight lines give 1500/130 fF.
    by_delay, by_slew, joint = (cap.fit(CAPACITORS, DELAYS, SLEWS, 50e-12, 120e-12, kind) for kind in cap.FITS)
    assert by_delay == pytest.approx(10e-15, rel=1e-6, abs=0)
    assert by_slew == pytest.approx(15e-15, rel=1e-6, abs=0)
    assert by_delay < joint < by_slew
    assert joint == pytest.approx(1500e-15 / 130, rel=0.01, abs=0)


@pytest.mark.parametrize("delay, slew", [(2e-12, 120e-12), (210e-12, 120e-12), (50e-12, 4e-12),
                                         (50e-12, 400e-12), (float("nan"), 120e-12)])
def test_fit_refuses_a_point_outside_the_sweep(delay, slew):
    with pytest.raises(CapacitanceError, match=r"cell_x B \(rise\).*outside the capacitor sweep"):
        cap.fit(CAPACITORS, DELAYS, SLEWS, delay, slew, "joint", "cell_x B (rise)")


@pytest.mark.parametrize("which", ["delay", "slew"])
def test_fit_refuses_a_sweep_that_does_not_rise(which):
    delays, slews = list(DELAYS), list(SLEWS)
    bent = delays if which == "delay" else slews
    bent[3], bent[4] = bent[4], bent[3]
    with pytest.raises(CapacitanceError, match=rf"cell_x B.*{which} does not rise"):
        cap.fit(CAPACITORS, delays, slews, 50e-12, 120e-12, "delay", "cell_x B")


def test_fit_refuses_an_unknown_kind():
    with pytest.raises(CapacitanceError, match="cell_x B: unknown fit 'mean'"):
        cap.fit(CAPACITORS, DELAYS, SLEWS, 50e-12, 120e-12, "mean", "cell_x B")


# reading the written library

LIBRARY = """library (probe) {{
  {unit}
  cell (isochron_nmos_gate) {{
    pin (A) {{
      direction : input;
      rise_capacitance : 0.0029;
      {fall}
    }}
  }}
}}
"""


@pytest.mark.parametrize("unit, rise", [("(1, pf)", 2.9e-15), ("(1, ff)", 2.9e-18), ("(1000, ff)", 2.9e-15)])
def test_written_values_scale_by_the_load_unit(unit, rise):
    text = LIBRARY.format(unit=f"capacitive_load_unit {unit};", fall="fall_capacitance : 0.0031;")
    found = cap.written_values(text)[("isochron_nmos_gate", "A")]
    assert found["rise"] == pytest.approx(rise, rel=1e-9, abs=0)
    assert found["fall"] == pytest.approx(rise * 31 / 29, rel=1e-9, abs=0)


def test_written_values_refuse_garbled_text():
    with pytest.raises(CapacitanceError, match="probe.lib: does not parse"):
        cap.written_values("library (probe) { cell (x) { pin (A) { direction : input; ", "probe.lib")


def test_written_values_refuse_a_pin_without_fall_capacitance():
    text = LIBRARY.format(unit="capacitive_load_unit (1, pf);", fall="")
    with pytest.raises(CapacitanceError, match="probe.lib: isochron_nmos_gate pin A has no fall_capacitance"):
        cap.written_values(text, "probe.lib")


@pytest.mark.parametrize("unit", ["", "capacitive_load_unit (1, nf);", "capacitive_load_unit (1);"])
def test_written_values_refuse_a_missing_or_unknown_unit(unit):
    text = LIBRARY.format(unit=unit, fall="fall_capacitance : 0.0031;")
    with pytest.raises(CapacitanceError, match="probe.lib: capacitive_load_unit"):
        cap.written_values(text, "probe.lib")


# refused and failed runs

@pytest.mark.parametrize("value", [0.0, -1e-15])
def test_capacitor_run_refuses_a_capacitor_that_is_not_positive(setup, value):
    runs = setup.bench.runs
    with pytest.raises(CapacitanceError, match=CORNER):
        cap.capacitor_run(*_args(setup), "rise", value)
    assert setup.bench.runs == runs


def test_short_window_fails_naming_cell_pin_and_corner(setup, monkeypatch):
    # Pull the stop time back ahead of the driver's edge, so the pin never crosses and no doubling can rescue it.
    monkeypatch.setattr(cap, "WINDOW_DOUBLINGS", 0)
    monkeypatch.setattr(cap, "SETTLE", -max(edge.duration for edges in setup.edges.values()
                                            for edge in edges.values()))
    with pytest.raises(CapacitanceError, match=rf"isochron_nmos_gate A \(rise\).*{CORNER}.*0 doublings"):
        _pin(setup, "nmos_gate")


def test_unknown_cell_fails_as_a_capacitance_error(setup):
    with pytest.raises(CapacitanceError, match=rf"isochron_nocell.*A.*{CORNER}"):
        _pin(setup, "nmos_gate", cell="isochron_nocell")


# pin report in characterise

def test_pin_report_carries_the_chosen_definition(sweeps, gate):
    condition = WRITTEN.condition
    task = SimpleNamespace(pin="A", condition=condition)
    table = {(condition, direction): sweeps[direction] for direction in EDGES}
    report = pin_report("isochron_nmos_gate", [(task, {"found": gate})], table, {"A": [()]}, [], [WRITTEN])
    values = report["A"]["definitions"][WRITTEN.label]["values"]
    fitted = _fitted(sweeps, gate, WRITTEN.fit)
    assert values["rise"] == pytest.approx([fitted["rise"]], rel=1e-9, abs=0)
    assert values["fall"] == pytest.approx([fitted["fall"]], rel=1e-9, abs=0)


def test_chosen_definitions_are_run_at_every_corner():
    assert set(CHOICES) == set(load_corners(Path(__file__).parent.parent / "corners.toml", find_kit()))
    for corner, found in CHOICES.items():
        for definition in (found.written, *found.ends):
            assert definition in cap.definitions(run_slews(corner))
            assert definition in cap.definitions(cap.STUDY_SLEWS)
        assert set(cap.DRIVER_SLEWS) <= set(run_slews(corner))


def test_a_corner_without_chosen_definitions_fails():
    with pytest.raises(CapacitanceError, match="nocorner: no pin capacitance definition was chosen"):
        run_slews("nocorner")


def test_pin_without_a_side_state_fails():
    with pytest.raises(CapacitanceError, match="sg13g2_inv_1 A: no side state"):
        pin_fits({}, {}, WRITTEN, "sg13g2_inv_1", "A", [])
