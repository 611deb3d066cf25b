import numpy as np
import pytest

from isochron.arcs import cellrun
from isochron.arcs.cellrun import ArcTask
from isochron.arcs.tables import allowed_error, bilinear
from isochron.corners import load_corners
from isochron.kit import find_kit, subckt_ports
from isochron.liberty.header import read_header
from isochron.liberty.reader import read_library, text
from isochron.spice.bench import Bench
from isochron.stimulus.driver import driver_fields, find_edge

CORNER = "ss_1p08V_150C"
LIBRARY = f"lib/{CORNER}.lib"
# The unseen point where the latest-state default of B missed by +137.7 % on its rise transition
SLEW, LOAD = 608.81e-12, 5.7031e-15


def rise_tables(library, when):
    """(slews, loads, cell_rise, rise_transition) of the B -> Y group of sg13g2_xnor2_1 with this `when`."""
    cell = next(group for group in library.get_groups("cell") if text(group.args[0]) == "sg13g2_xnor2_1")
    pin = next(group for group in cell.get_groups("pin") if text(group.args[0]) == "Y")
    timing = next(group for group in pin.get_groups("timing")
                  if text(group.get("related_pin")) == "B" and text(group.get("when")) == when)
    found = []
    for name in ("cell_rise", "rise_transition"):
        table = timing.get_group(name)
        template = library.get_group("lu_table_template", text(table.args[0]))
        slews = np.asarray(template.get_array("index_1")[0]) * 1e-9
        loads = np.asarray(template.get_array("index_2")[0]) * 1e-12
        found.append((slews, loads, np.asarray(table.get_array("values")) * 1e-9))
    (slews, loads, delays), (_, _, transitions) = found
    return slews, loads, delays, transitions


def direct(kit, corner, side, input_edge, sense):
    bench = Bench(kit, f"build/run/test_default_bound/{input_edge}", None, "default bound test")
    bench.use(f"driver_{corner.name}", "driver.sp", **driver_fields(kit, corner))
    edge, _ = find_edge(bench, corner, input_edge, SLEW)
    task = ArcTask(corner, "sg13g2_xnor2_1", subckt_ports(kit, "sg13g2_xnor2_1"), ["A", "B"], ["Y"], "B", "Y", side,
                   sense, input_edge, (SLEW,), (LOAD,), {SLEW: edge}, [], (0, 0), read_header(kit.typ_liberty))
    bench.use("cell", "cell.sp", **cellrun.cell_deck_fields(kit, corner, task.cell, task.ports, task.inputs,
                                                            task.outputs))
    found, _ = cellrun._point(bench, task, edge, LOAD, 3e-9, 20e-12, whole_edge=False)
    return found["delay"], found["slew"]


def test_xnor2_default_bounds_both_states_near_their_crossing():
    kit = find_kit()
    corner = load_corners("corners.toml", kit)[CORNER]
    library = read_library(LIBRARY, AssertionError)

    # Y rises when B falls with A low, and when B rises with A high.
    runs = [direct(kit, corner, (("A", 0),), "fall", "negative_unate"),
            direct(kit, corner, (("A", 1),), "rise", "positive_unate")]
    slews, loads, delays, transitions = rise_tables(library, None)
    written = bilinear(slews, loads, transitions, SLEW, LOAD)
    greatest = max(slew for _, slew in runs)

    assert abs(written - greatest) <= allowed_error(greatest)

    # The old default took, at each table point, the transition of the state with the greater delay.
    states = [rise_tables(library, when) for when in ("!A", "A")]
    later = np.argmax([state[2] for state in states], axis=0)
    latest = np.choose(later, [state[3] for state in states])
    old = bilinear(slews, loads, latest, SLEW, LOAD)
    assert abs(old - greatest) > 2 * allowed_error(greatest)
    # and the two states cross in delay within the grid cell of the point
    i, j = np.searchsorted(slews, SLEW) - 1, np.searchsorted(loads, LOAD) - 1
    assert len(set(later[i:i + 2, j:j + 2].ravel())) == 2
