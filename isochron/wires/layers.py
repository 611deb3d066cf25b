"""Resistance and capacitance per micron of each routing layer at a corner."""

import math
import os
from dataclasses import dataclass
from pathlib import Path

LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
# Layer names of the Magic extraction rules
RULE_TYPES = {"Metal1": "allm1", "Metal2": "allm2", "Metal3": "allm3", "Metal4": "allm4", "Metal5": "allm5",
              "TopMetal1": "allm6", "TopMetal2": "allm7"}
# The rc column of corners.toml names the rules' variant: high resistance goes with high
# capacitance and low with low.
VARIANTS = {"nominal": "()", "high": "(hrhc)", "low": "(lrlc)"}

# First-order temperature coefficients of resistance at 27 C, from the SG13G2 process
# specification, section 2.13. The extraction rules carry no temperature.
TC1 = {"Metal1": 3400e-6, "Metal2": 3500e-6, "Metal3": 3500e-6, "Metal4": 3500e-6, "Metal5": 3500e-6,
       "TopMetal1": 3700e-6, "TopMetal2": 3800e-6}
TC1_TEMPERATURE = 27.0

# Units of the rules: milliohm per square, aF/um^2, aF/um
MILLIOHM = 1e-3
ATTOFARAD = 1e-18


class LayerError(ValueError):
    pass


@dataclass(frozen=True)
class LayerRules:
    sheet: float      # milliohm per square
    area: float       # aF/um^2 to substrate
    perimeter: float  # aF/um of edge to substrate
    sidewall: float   # aF, over (spacing + offset) in um, to a neighbour on the same layer
    offset: float     # um


@dataclass(frozen=True)
class Geometry:
    width: float  # um, the layer's minimum width
    pitch: float  # um, the routing pitch

    @property
    def spacing(self):
        return self.pitch - self.width


@dataclass(frozen=True)
class LayerRC:
    layer: str
    width: float
    pitch: float
    sheet: float              # ohm per square at 27 C
    temperature_factor: float
    resistance: float         # ohm/um at the corner's temperature
    alone: float              # F/um, no neighbour
    one_neighbour: float      # F/um, the coefficients' sum with one neighbour at the routing pitch: the written value
    both_neighbours: float    # F/um

    @property
    def capacitance(self):
        return self.one_neighbour


# Magic extraction rules

def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise LayerError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise LayerError(f"{where}: '{word}' is not a finite number")
    return value


def _variant_list(words, where):
    found = []
    for word in ",".join(words).split(","):
        if word:
            found.append(word)
    if not found:
        raise LayerError(f"{where}: 'variants' names no variant")
    return found


def read_rules(path, variant):
    """{layer: LayerRules} of one variant, from the extract section of a Magic technology file."""
    file = os.fspath(path)
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise LayerError(f"{file}: cannot be read ({error.strerror})") from None

    declared, active = None, None
    inside = False
    found = {layer: {} for layer in LAYERS}
    by_type = {rule: layer for layer, rule in RULE_TYPES.items()}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        where = f"{file}:{number}"
        if not words:
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            break
        keyword = words[0]
        if keyword == "style":
            if "variants" not in words:
                raise LayerError(f"{where}: the extract style declares no variants")
            declared = _variant_list(words[words.index("variants") + 1:], where)
            if variant not in declared:
                raise LayerError(f"{file}: variant {variant} is not among the rules' variants "
                                 f"({', '.join(declared)})")
            active = list(declared)
            continue
        if keyword == "variants":
            named = _variant_list(words[1:], where)
            active = list(declared or []) if named == ["*"] else named
            continue
        if active is None or variant not in active:
            continue

        if keyword == "resist":
            if len(words) < 3:
                raise LayerError(f"{where}: a resist line needs a type and a value: '{line.strip()}'")
            rule = words[1].split("/")[0].strip("()")
            if rule in by_type:
                found[by_type[rule]]["sheet"] = _number(words[2], where)
        elif keyword in ("defaultareacap", "defaultperimeter", "defaultsidewall"):
            if len(words) < 3 or words[1] not in by_type:
                continue
            expected = 5 if keyword == "defaultsidewall" else 4
            if len(words) != expected:
                raise LayerError(f"{where}: {keyword} of {words[1]} needs {expected - 1} fields: '{line.strip()}'")
            layer = by_type[words[1]]
            if keyword == "defaultareacap":
                found[layer]["area"] = _number(words[3], where)
            elif keyword == "defaultperimeter":
                found[layer]["perimeter"] = _number(words[3], where)
            else:
                found[layer]["sidewall"] = _number(words[3], where)
                found[layer]["offset"] = _number(words[4], where)

    if not inside:
        raise LayerError(f"{file}: no extract section")
    if declared is None:
        raise LayerError(f"{file}: the extract section declares no style with variants")
    rules = {}
    for layer, values in found.items():
        missing = [name for name in ("sheet", "area", "perimeter", "sidewall", "offset") if name not in values]
        if missing:
            raise LayerError(f"{file}: variant {variant} gives {RULE_TYPES[layer]} ({layer}) no "
                             f"{', '.join(missing)}")
        rules[layer] = LayerRules(**values)
    return rules


# Technology LEF

def read_geometry(path):
    """{layer: Geometry} of the routing layers: minimum WIDTH and PITCH from the technology LEF."""
    file = os.fspath(path)
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise LayerError(f"{file}: cannot be read ({error.strerror})") from None
    found, layer = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ; ").split()
        where = f"{file}:{number}"
        if not words:
            continue
        # A via's "LAYER Metal1 ;" names a layer without opening one.
        if words[0] == "LAYER" and len(words) == 2:
            layer = words[1] if words[1] in LAYERS else None
            if layer:
                found.setdefault(layer, {})
        elif layer and words[0] == "END" and words[1:2] == [layer]:
            layer = None
        elif layer and words[0] in ("WIDTH", "PITCH") and words[-1] == ";" and len(words) == 3:
            value = _number(words[1], where)
            if value <= 0:
                raise LayerError(f"{where}: {layer} {words[0]} is {value:g} um, not positive")
            found[layer].setdefault(words[0].lower(), value)
    geometry = {}
    for name in LAYERS:
        values = found.get(name)
        if values is None:
            raise LayerError(f"{file}: no LAYER {name}")
        for field_name in ("width", "pitch"):
            if field_name not in values:
                raise LayerError(f"{file}: LAYER {name} has no {field_name.upper()}")
        if values["pitch"] <= values["width"]:
            raise LayerError(f"{file}: LAYER {name} pitch {values['pitch']:g} um leaves no space beside its "
                             f"width {values['width']:g} um")
        geometry[name] = Geometry(values["width"], values["pitch"])
    return geometry


# Wires

def temperature_factor(layer, temperature):
    return 1 + TC1[layer] * (temperature - TC1_TEMPERATURE)


def layer_rc(layer, rules, geometry, temperature):
    """One minimum-width wire of the layer at the given temperature."""
    if geometry.width <= 0:
        raise LayerError(f"{layer}: width {geometry.width:g} um is not positive")
    gap = geometry.spacing + rules.offset
    if gap <= 0:
        raise LayerError(f"{layer}: spacing {geometry.spacing:g} um plus the sidewall offset {rules.offset:g} um "
                         "is not positive")
    factor = temperature_factor(layer, temperature)
    sheet = rules.sheet * MILLIOHM
    alone = (rules.area * geometry.width + 2 * rules.perimeter) * ATTOFARAD
    neighbour = rules.sidewall / gap * ATTOFARAD
    return LayerRC(layer, geometry.width, geometry.pitch, sheet, factor, sheet / geometry.width * factor,
                   alone, alone + neighbour, alone + 2 * neighbour)


def variant_of(corner):
    if corner.rc not in VARIANTS:
        raise LayerError(f"corner {corner.name}: RC name '{corner.rc}' is none of {', '.join(VARIANTS)}")
    return VARIANTS[corner.rc]


def corner_layers(kit, corner):
    """{layer: LayerRC} at the corner's RC variant and temperature."""
    rules = read_rules(kit.magic_tech, variant_of(corner))
    geometry = read_geometry(kit.tech_lef)
    return {layer: layer_rc(layer, rules[layer], geometry[layer], corner.temp) for layer in LAYERS}


def layer_tcl(corner, layers, command):
    """set_layer_rc lines in OpenROAD's units, kohm/um and pF/um."""
    lines = [f"# Layer RC at {corner.name} ({corner.rc} RC, {corner.temp:g} C): the sum of the Magic extraction-rule "
             "coefficients for a minimum-width wire at the LEF pitch, area, both fringes in full and the sidewall to "
             "one neighbour, above what Magic extracts for that wire",
             f"# Generated by {command}"]
    for layer in LAYERS:
        found = layers[layer]
        lines.append(f"set_layer_rc -layer {layer} -resistance {found.resistance * 1e-3:.6e} "
                     f"-capacitance {found.capacitance * 1e12:.6e}")
    return "\n".join(lines) + "\n"
