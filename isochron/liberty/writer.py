"""Liberty text for one corner."""

import os
from dataclasses import dataclass, field
from pathlib import Path

TEMPLATE = "delay_template_{rows}x{columns}"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class WriterError(ValueError):
    pass


@dataclass
class Timing:
    related_pin: str
    sense: str
    when: str = None
    tables: dict = field(default_factory=dict)  # cell_rise, rise_transition, cell_fall, fall_transition: [[s]]
    timing_type: str = "combinational"
    # An index of the group's own in place of the cell's, for arcs on a refined grid
    slews: tuple = None
    loads: tuple = None


@dataclass
class Pin:
    name: str
    direction: str
    function: str = None
    three_state: str = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    rise_range: tuple = None
    fall_range: tuple = None
    max_capacitance: float = None
    timings: list = field(default_factory=list)
    # A three-state output's own capacitance, which STA adds to its net, so its tables' load index is
    # the external capacitor plus the rise value in rise tables and the fall value in fall tables.
    index_offset: dict = None
    max_transition: float = None


@dataclass
class CellModel:
    name: str
    area: float
    pins: list
    slews: tuple
    loads: tuple


def number(value, digits=5):
    text = f"{value:.{digits}g}"
    return "0" if text in ("-0", "0") else text


def _index(values, scale):
    return ", ".join(number(value / scale) for value in values)


# Table values keep four significant digits: a rounding of at most 0.05 %, a hundredth of the
# 5 % bound, which keeps every corner's library under 300 kB.
TABLE_DIGITS = 4


def _table(name, template, values, indent):
    """A table whose index is its template's, so the index is written once a library. Value rows go
    without indentation and without a space after each comma, which keeps every corner's library
    under 300 kB."""
    pad = " " * indent
    rows = [f'"{",".join(number(value / 1e-9, TABLE_DIGITS) for value in row)}"' for row in values]
    return [f"{pad}{name} ({template}) {{",
            f"{pad}  values ( \\",
            ", \\\n".join(rows) + " \\",
            f"{pad}  );",
            f"{pad}}}"]


def table_edge(name):
    return "rise" if "rise" in name else "fall"


def table_loads(model, pin, timing, name):
    """The load index of one table: the external capacitors plus the pin's offset for the table's edge."""
    where = f"{model.name} pin {pin.name} {timing.related_pin} {timing.timing_type} {name}"
    loads = timing.loads or model.loads
    negative = [load for load in loads if load < 0]
    if negative:
        raise WriterError(f"{where}: external capacitor {negative[0] * 1e15:.4g} fF is negative")
    offset = (pin.index_offset or {}).get(table_edge(name), 0.0)
    if offset < 0:
        raise WriterError(f"{where}: the pin's own {table_edge(name)} capacitance {offset * 1e15:.4g} fF is negative")
    return tuple(load + offset for load in loads)


def table_slews(model, timing):
    return tuple(timing.slews or model.slews)


def _indices(models):
    for model in models:
        for pin in model.pins:
            for timing in pin.timings:
                for name in TABLES:
                    if name in timing.tables:
                        yield table_slews(model, timing), table_loads(model, pin, timing, name)


def templates(models):
    """{(slews, loads): template name}, one template for each index pair of the models' tables."""
    found = {}
    for key in _indices(models):
        if key in found:
            continue
        name = TEMPLATE.format(rows=len(key[0]), columns=len(key[1]))
        taken = sum(1 for other in found if (len(other[0]), len(other[1])) == (len(key[0]), len(key[1])))
        found[key] = name if not taken else f"{name}_{taken + 1}"
    return found


def _check_ranges(pin, model):
    for edge in ("rise", "fall"):
        value, (low, high) = getattr(pin, f"{edge}_capacitance"), getattr(pin, f"{edge}_range")
        if not low <= value <= high:
            raise WriterError(f"{model.name} pin {pin.name}: {edge}_capacitance {value * 1e15:.4g} fF lies outside "
                              f"its range, {low * 1e15:.4g} to {high * 1e15:.4g} fF")


def _pin(pin, model, names):
    lines = [f"    pin ({pin.name}) {{", f'      direction : {pin.direction};']
    if pin.function:
        lines.append(f'      function : "{pin.function}";')
    if pin.three_state:
        lines.append(f'      three_state : "{pin.three_state}";')
    if pin.rise_capacitance is not None:
        _check_ranges(pin, model)
        average = (pin.rise_capacitance + pin.fall_capacitance) / 2
        lines += [f"      capacitance : {number(average / 1e-12)};",
                  f"      rise_capacitance : {number(pin.rise_capacitance / 1e-12)};",
                  f"      rise_capacitance_range ({number(pin.rise_range[0] / 1e-12)}, {number(pin.rise_range[1] / 1e-12)});",
                  f"      fall_capacitance : {number(pin.fall_capacitance / 1e-12)};",
                  f"      fall_capacitance_range ({number(pin.fall_range[0] / 1e-12)}, {number(pin.fall_range[1] / 1e-12)});"]
    if pin.max_transition is not None:
        lines.append(f"      max_transition : {number(pin.max_transition / 1e-9)};")
    if pin.max_capacitance is not None:
        lines.append(f"      max_capacitance : {number(pin.max_capacitance / 1e-12)};")
    for timing in pin.timings:
        lines += ["      timing () {", f'        related_pin : "{timing.related_pin}";',
                  f"        timing_sense : {timing.sense};", f"        timing_type : {timing.timing_type};"]
        if timing.when:
            lines.append(f'        when : "{timing.when}";')
            lines.append(f'        sdf_cond : "{timing.when}";')
        for name in TABLES:
            if name in timing.tables:
                template = names[(table_slews(model, timing), table_loads(model, pin, timing, name))]
                lines += _table(name, template, timing.tables[name], 8)
        lines.append("      }")
    lines.append("    }")
    return lines


def library_text(name, header, corner, models, comment, wire_load=None):
    """The whole file. Group-naming defaults point only at groups written here. wire_load is the
    (name, text) of one wire_load group, or None."""
    condition = corner.name
    names = templates(models)
    lines = [f"library ({name}) {{",
             f'  comment : "{comment}";',
             "  delay_model : table_lookup;",
             f'  time_unit : "{header.time_unit}";',
             f'  voltage_unit : "{header.voltage_unit}";',
             f'  current_unit : "{header.current_unit}";',
             f'  pulling_resistance_unit : "{header.pulling_resistance_unit}";',
             f'  leakage_power_unit : "{header.leakage_power_unit}";',
             f"  capacitive_load_unit ({number(header.capacitive_load_unit[0])}, {header.capacitive_load_unit[1]});"]
    for attribute in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                      "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                      "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        lines.append(f"  {attribute} : {number(getattr(header, attribute))};")
    lines += ["  nom_process : 1;",
              f"  nom_temperature : {number(corner.temp)};",
              f"  nom_voltage : {number(corner.vdd)};",
              f"  operating_conditions ({condition}) {{",
              "    process : 1;",
              f"    temperature : {number(corner.temp)};",
              f"    voltage : {number(corner.vdd)};",
              "  }",
              f"  default_operating_conditions : {condition};"]
    # Design rules from our own indices, so that synthesis and placement never ask a table for a
    # point that it does not hold
    transitions = [pin.max_transition for model in models for pin in model.pins if pin.max_transition is not None]
    capacitances = [pin.max_capacitance for model in models for pin in model.pins if pin.max_capacitance is not None]
    if transitions:
        lines.append(f"  default_max_transition : {number(min(transitions) / 1e-9)};")
    if capacitances:
        lines.append(f"  default_max_capacitance : {number(min(capacitances) / 1e-12)};")
    if wire_load is not None:
        group, text = wire_load
        lines += [f'  default_wire_load : "{group}";', *(f"  {line}" for line in text.rstrip("\n").splitlines())]
    for (slews, loads), template in names.items():
        lines += [f"  lu_table_template ({template}) {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{_index(slews, 1e-9)}");',
                  f'    index_2 ("{_index(loads, 1e-12)}");',
                  "  }"]
    for model in models:
        lines += [f"  cell ({model.name}) {{", f"    area : {number(model.area, 6)};"]
        for pin in model.pins:
            lines += _pin(pin, model, names)
        lines.append("  }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_atomic(path, text):
    """Write beside the target and rename, so a failure leaves the old file whole."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
