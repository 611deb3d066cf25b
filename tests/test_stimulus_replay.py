import numpy as np
import pytest

from isochron.arcs import logic
from isochron.arcs.cellrun import ArcTask
from isochron.corners import load_corners
from isochron.kit import cell_logic, find_kit, subckt_ports
from isochron.liberty.header import read_header
from isochron.spice.bench import Bench
from isochron.stimulus.check import as_shape, chain_delay, mean_shape, replay_delay
from isochron.stimulus.driver import driver_fields, find_edge

SLEW = 0.28359e-9
LOAD = 23.778e-15


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    kit = find_kit()
    corner = load_corners("corners.toml", kit)["tt_1p20V_25C"]
    bench = Bench(kit, tmp_path_factory.mktemp("replay"), None, "test")
    return kit, corner, bench, read_header(kit.typ_liberty)


def inverter_task(kit, corner, header, direction):
    pins = cell_logic(kit, "sg13g2_inv_1")
    arc = logic.sensitised_arcs(["A"], "Y", logic.Function.parse(pins["Y"]["function"]))[0]
    return ArcTask(corner, "sg13g2_inv_1", subckt_ports(kit, "sg13g2_inv_1"), ["A"], ["Y"], "A", "Y", arc.side,
                   arc.sense, direction, (), (), {}, [], (0, 0), header)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_replay_matches_driver_chain(setting, direction):
    kit, corner, bench, header = setting
    bench.use(f"driver_{corner.name}", "driver.sp", **driver_fields(kit, corner))
    edge, _ = find_edge(bench, corner, direction, SLEW)
    task = inverter_task(kit, corner, header, direction)

    chain, _ = chain_delay(bench, kit, task, edge, LOAD, edge.duration + 3e-9)
    replay, _ = replay_delay(bench, kit, task, edge, LOAD, 3e-9)

    assert abs(replay / chain - 1) < 0.01


def test_driver_slew_within_half_percent(setting):
    kit, corner, bench, _ = setting
    bench.use(f"driver_{corner.name}", "driver.sp", **driver_fields(kit, corner))
    edge, runs = find_edge(bench, corner, "rise", SLEW)

    assert abs(edge.slew / SLEW - 1) <= 0.005
    assert runs < 15


def test_scaled_shape_keeps_slew(setting):
    kit, corner, bench, _ = setting
    bench.use(f"driver_{corner.name}", "driver.sp", **driver_fields(kit, corner))
    edge, _ = find_edge(bench, corner, "fall", SLEW)
    scaled = as_shape(edge, "rise", 2 * SLEW)
    times, shares = scaled.shares()
    import numpy as np
    low, high = np.interp([0.2, 0.8], shares, times)

    assert high - low == pytest.approx(2 * SLEW, rel=0.003, abs=0)
    assert scaled.direction == "rise"


def test_the_mean_shape_lies_between_the_falling_and_rising_shapes(setting):
    kit, corner, bench, _ = setting
    bench.use(f"driver_{corner.name}", "driver.sp", **driver_fields(kit, corner))
    falling, _ = find_edge(bench, corner, "fall", SLEW)
    rising, _ = find_edge(bench, corner, "rise", SLEW)

    mean = mean_shape(falling, rising)
    same = mean_shape(falling, falling)

    scaled = as_shape(rising, "fall", falling.slew)
    for share in (0.1, 0.5, 0.9):
        times = [float(np.interp(share, edge.shares()[1], edge.shares()[0])) for edge in (falling, scaled, mean)]
        assert min(times[:2]) - 1e-12 <= times[2] <= max(times[:2]) + 1e-12
    # the mean of a shape with itself keeps it, 20-80 time within the fit's tolerance
    assert same.slew == pytest.approx(falling.slew, rel=0.01, abs=0)
    assert mean.direction == "fall"


def test_a_flop_is_not_replayed_against_the_chain(tmp_path):
    from isochron.arcs.tables import Grid
    from isochron.corners import load_corner
    from isochron.kit import find_kit
    from isochron.liberty.header import read_header
    from isochron.stimulus.check import stimulus_rows
    kit = find_kit()
    corner = load_corner("corners.toml", kit, "tt_1p20V_25C")
    assert stimulus_rows(kit, corner, ["sg13g2_dfrbp_1"], read_header(kit.typ_liberty), Grid.standard(), tmp_path,
                         {}, "mean") == []
