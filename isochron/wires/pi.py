"""Wires as the driver sees them (a pi) and as each load pin sees them (an Elmore delay)."""

from dataclasses import dataclass


class WireError(ValueError):
    pass


@dataclass(frozen=True)
class Wire:
    """A uniform line of one layer with its load pins lumped at the far end."""

    layer: str
    length: float          # um
    resistance: float      # ohm
    capacitance: float     # F
    loads: tuple = ()      # F, one a load pin

    @property
    def load(self):
        return sum(self.loads)


@dataclass(frozen=True)
class Pi:
    near: float        # F, at the driver pin
    resistance: float  # ohm
    far: float         # F

    @property
    def total(self):
        return self.near + self.far


def make_wire(layer_rc, length, loads=()):
    if length < 0:
        raise WireError(f"{layer_rc.layer} wire of {length:g} um: a length cannot be negative")
    for load in loads:
        if load < 0:
            raise WireError(f"{layer_rc.layer} wire of {length:g} um: load pin of {load:g} F is negative")
    return Wire(layer_rc.layer, length, layer_rc.resistance * length, layer_rc.capacitance * length, tuple(loads))


def moments(wire):
    """First three moments of the admittance at the driver end of the loaded line (y1 s + y2 s^2 + y3 s^3)."""
    r, c, load = wire.resistance, wire.capacitance, wire.load
    first = c + load
    second = -r * (c * c + 3 * c * load + 3 * load * load) / 3
    third = r * r * (2 * c ** 3 + 10 * c * c * load + 20 * c * load * load + 15 * load ** 3) / 15
    return first, second, third


def pi_model(wire):
    """O'Brien and Savarino's pi, which matches the three moments. A bare line gives C/6, 12 R/25, 5 C/6.

    A wire without resistance shows the driver its capacitance alone, all of it at the driver pin."""
    first, second, third = moments(wire)
    if wire.resistance == 0 or second == 0:
        return Pi(first, 0.0, 0.0)
    far = second * second / third
    return Pi(first - far, -third * third / second ** 3, far)


def elmore(wire):
    """Elmore delay from the driver pin to the far-end load pins."""
    return wire.resistance * (wire.capacitance / 2 + wire.load)
