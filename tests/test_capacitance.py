import numpy as np
import pytest

from isochron.arcs.measure import last_crossing
from isochron.characterise import characterise
from isochron.arcs.tables import Grid, geometric
from isochron.kit import find_kit
from isochron.spice.session import Session

GRID = Grid(tuple(geometric(164.46e-12, 489.01e-12, 3)), tuple(geometric(1e-15, 3.552e-15, 3)))
CURRENT = 10e-6

BENCH = """* constant-current charge of sg13g2_inv_1 A
.lib "{corner_lib}" mos_tt
.include "{netlist}"
.temp 25
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15
vvdd vdd 0 1.2
vvss vss 0 0
iin 0 a pwl(0 0 20p 0 21p {current} 5n {current})
xdut y a vdd vss sg13g2_inv_1
cload y 0 1f
.ic v(a)=0
.save v(a) v(y)
.end
"""


def test_reported_charge_matches_a_constant_current_bench(tmp_path):
    kit = find_kit()
    summary = characterise("tt_1p20V_25C", ["sg13g2_inv_1"], tmp_path / "inv.lib", 2, build=str(tmp_path / "build"),
                           grid=GRID, use_cache=False)
    stated = next(row["charge"] for row in summary["cells"][0]["pins"] if row["pin"] == "A" and row["edge"] == "rise")

    # A constant current brings the pin from 0 V to VDD, so the charge over swing is I t / VDD.
    deck = tmp_path / "current.sp"
    deck.write_text(BENCH.format(corner_lib=kit.corner_lib, netlist=kit.netlist, current=CURRENT))
    session = Session(osdi=kit.osdi)
    session.load(deck)
    found = session.transient(1e-12, 2e-9, 2e-12, ["a", "y"])
    reached = last_crossing(found["time"], found["a"], 1.2, True, "pin A")
    second = CURRENT * (reached - 20.5e-12) / 1.2

    print(f"charge over swing: report {stated * 1e15:.4f} fF, constant-current bench {second * 1e15:.4f} fF")
    assert found["y"][np.searchsorted(found["time"], reached)] < 0.1 * 1.2
    assert second == pytest.approx(stated, rel=0.03, abs=0)
