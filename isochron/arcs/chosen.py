"""The pin capacitance definition that the timed paths chose (doc/pin_capacitance.rst)."""

# It lives apart from the measurement code, whose source is part of every cache key, so that a new
# choice reuses the cached runs.
from .capacitance import DRIVER_SLEWS, Condition, Definition

CHOSEN = Definition(Condition("sg13g2_inv_1", 1454.1e-12), "delay")


def run_slews():
    """Driver slews of an ordinary characterisation: the spread's two and the chosen one."""
    return tuple(sorted({*DRIVER_SLEWS, CHOSEN.condition.slew}))

