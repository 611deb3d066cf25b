"""The pin capacitance definitions that the timed paths chose (doc/pin_capacitance.rst)."""

# It lives apart from the measurement code, whose source is part of every cache key, so that a new
# choice reuses the cached runs.
from .capacitance import DRIVER_SLEWS, Condition, Definition

# The written value, our best estimate of the load that a pin puts on its net
CHOSEN = Definition(Condition("sg13g2_inv_1", 1454.1e-12), "delay")
# The ends of every input pin's range. OpenSTA reads the bottom in min analysis and the top in max
# analysis.
RANGE_BOTTOM = Definition(Condition("sg13g2_inv_1", 1454.1e-12), "delay")
RANGE_TOP = Definition(Condition("sg13g2_inv_1", 1454.1e-12), "joint")
RANGE_ENDS = (RANGE_BOTTOM, RANGE_TOP)


def run_slews():
    """Driver slews of an ordinary characterisation: the spread's two and those of the chosen
    definitions."""
    return tuple(sorted({*DRIVER_SLEWS, *(definition.condition.slew for definition in (CHOSEN, *RANGE_ENDS))}))
