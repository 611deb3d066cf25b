"""Pull networks that hold a three-state output at a rail while its driver is off."""

from .decks import pwl_command

# The enable bench holds Z at the rail opposite to A through this resistor, and the switch opens as
# the input edge starts, so the pull never fights the driver that the enable turns on. Left in
# place, 10 Mohm let leakage start Z 42 mV off the rail and 100 kohm fought the driver, which moved
# a 300 fF enable delay at ss_1p08V_150C by -7.3 % and +2.3 %.
ENABLE_PULL = 10e3

# The disable bench keeps its pull for the whole run. It must be strong enough to hold the enabled
# device in saturation, where its current follows its gate alone. With 10 kohm, doubling the
# resistor moved the Z-high disable delay by about 40 %.
DISABLE_PULL = 50.0

SWITCH = "pullswitch"
SWITCH_MODEL = f".model {SWITCH} sw vt=0.5 vh=0.1 ron=1 roff=1e12"

# Time the control takes to open the switch once released
RELEASE_RAMP = 1e-12


def _names(node):
    return {"resistor": f"rpull_{node}", "between": f"pullsw_{node}", "rail": f"vpullrail_{node}",
            "rail_node": f"pullrail_{node}", "hold": f"vpullhold_{node}", "hold_node": f"pullhold_{node}",
            "switch": f"spull_{node}"}


def _hold_points(release):
    """Control source points: closed (1 V) until release, open after; None holds for the whole run."""
    if release is None:
        return [0.0, 1.0], [1.0, 1.0]
    if release <= 0:
        return [0.0, 1.0], [0.0, 0.0]
    return [0.0, release, release + RELEASE_RAMP], [1.0, 1.0, 0.0]


def pull_lines(node, ohms=ENABLE_PULL, rail=0.0, release=0.0):
    """Deck lines of one pull network on node. Without arguments it is open for the whole run."""
    names = _names(node)
    times, volts = _hold_points(release)
    points = " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(times, volts))
    return [f"{names['resistor']} {node} {names['between']} {ohms:.6e}",
            f"{names['switch']} {names['between']} {names['rail_node']} {names['hold_node']} 0 {SWITCH}",
            f"{names['rail']} {names['rail_node']} 0 {rail:.6e}",
            f"{names['hold']} {names['hold_node']} 0 pwl({points})"]


def pull_commands(node, ohms, rail, release):
    """alter lines that set a pull network of pull_lines for one run."""
    names = _names(node)
    times, volts = _hold_points(release)
    return [f"alter {names['resistor']} = {ohms:.6e}",
            f"alter {names['rail']} = {rail:.6e}",
            pwl_command(names["hold"], times, volts)]
