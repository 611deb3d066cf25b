"""The pin capacitance definitions that the timed paths chose at each corner (doc/pin_capacitance.rst)."""

# It lives apart from the measurement code, whose source is part of every cache key, so that a new
# choice reuses the cached runs.
from dataclasses import dataclass

from .capacitance import DRIVER_SLEWS, CapacitanceError, Condition, Definition


@dataclass(frozen=True)
class Choice:
    """One corner's three definitions."""

    # The written value, our best estimate of the load that a pin puts on its net
    written: Definition
    # The ends of every input pin's range. OpenSTA reads the bottom in min analysis and the top in max
    # analysis.
    bottom: Definition
    top: Definition

    @property
    def ends(self):
        return (self.bottom, self.top)


def _joint(driver, slew):
    return Definition(Condition(driver, slew), "joint")


# Chosen by make pincap-study (reports/pin_capacitance.md)
CHOICES = {
    "tt_1p20V_25C": Choice(_joint("sg13g2_inv_4", 1454.1e-12), _joint("sg13g2_inv_4", 843.25e-12),
                           _joint("sg13g2_inv_1", 843.25e-12)),
    "ss_1p08V_150C": Choice(_joint("sg13g2_inv_4", 2507.4e-12), _joint("sg13g2_inv_4", 1454.1e-12),
                            _joint("sg13g2_inv_1", 1454.1e-12)),
    "ss_1p14V_125C": Choice(_joint("sg13g2_inv_4", 2507.4e-12), _joint("sg13g2_inv_4", 2507.4e-12),
                            _joint("sg13g2_inv_1", 1454.1e-12)),
    "ff_1p26V_m40C": Choice(_joint("sg13g2_inv_4", 843.25e-12), _joint("sg13g2_inv_4", 283.59e-12),
                            _joint("sg13g2_inv_1", 489.01e-12)),
    "ss_1p08V_125C": Choice(_joint("sg13g2_inv_4", 2507.4e-12), _joint("sg13g2_inv_4", 2507.4e-12),
                            _joint("sg13g2_inv_1", 1454.1e-12)),
    "ff_1p32V_m40C": Choice(_joint("sg13g2_inv_4", 489.01e-12), _joint("sg13g2_inv_4", 164.46e-12),
                            _joint("sg13g2_inv_4", 843.25e-12)),
}


def choice(corner_name):
    """The corner's definitions. A corner that the study has not timed has none."""
    try:
        return CHOICES[corner_name]
    except KeyError:
        raise CapacitanceError(f"{corner_name}: no pin capacitance definition was chosen at this corner; "
                               "make pincap-study chooses them on the timed paths") from None


def run_slews(corner_name):
    """Driver slews of an ordinary characterisation: the spread's two and those of the corner's
    definitions."""
    found = choice(corner_name)
    return tuple(sorted({*DRIVER_SLEWS, *(definition.condition.slew for definition in (found.written, *found.ends))}))
