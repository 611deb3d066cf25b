"""Liberty text for one corner."""

import math
import os
from dataclasses import dataclass, field
from pathlib import Path

TEMPLATE = "delay_template_{rows}x{columns}"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# Constraint groups: index_1 the constrained pin's transition, index_2 the related pin's
CONSTRAINT_TEMPLATE = "constraint_template_{rows}x{columns}"
# A pulse width group's one index, the pin's own transition
PULSE_TEMPLATE = "constraint_template_{rows}"
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_TYPES = frozenset(f"{check}_{edge}" for check in ("setup", "hold", "recovery", "removal")
                             for edge in ("rising", "falling"))
PULSE_WIDTH = "min_pulse_width"
NEXTSTATE_TYPES = frozenset(("data", "preset", "clear", "load", "scan_in", "scan_enable"))
# The attributes that each kind of state group may hold, as the Liberty reference lists them
STATE_ATTRIBUTES = {
    "ff": ("clear", "clear_preset_var1", "clear_preset_var2", "clocked_on", "clocked_on_also", "next_state",
           "preset", "power_down_function"),
    "latch": ("clear", "clear_preset_var1", "clear_preset_var2", "data_in", "enable", "enable_also", "preset",
              "power_down_function"),
}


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
    # A constraint group's index_2, the related pin's transition; index_1 is slews, the constrained
    # pin's. None takes the cell's slews. A min_pulse_width group has no index_2.
    related_slews: tuple = None


@dataclass(frozen=True)
class StateGroup:
    """An ff or latch group as the kit spells it: kind, variable names ("IQ", "IQN") and attributes in
    order as (name, value as written), quotes and all: (("clear", '"!RESET_B"'), ("clocked_on", '"CLK"'))."""
    kind: str
    variables: tuple
    attributes: tuple

    def value(self, name):
        """One attribute's value without its quotes, or None."""
        for key, value in self.attributes:
            if key == name:
                return value.strip('"')
        return None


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
    clock: bool = False
    # data, preset, clear, load, scan_in or scan_enable; written unquoted
    nextstate_type: str = None


@dataclass
class CellModel:
    name: str
    area: float
    pins: list
    slews: tuple
    loads: tuple
    # The ff or latch group, written after the pins; None for a combinational cell
    state: StateGroup = None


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
    under 300 kB. A 1-D table is one row."""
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


def group_kind(timing):
    """"constraint" for setup, hold, recovery and removal, "pulse" for min_pulse_width, else "delay"."""
    if timing.timing_type in CONSTRAINT_TYPES:
        return "constraint"
    return "pulse" if timing.timing_type == PULSE_WIDTH else "delay"


def constraint_index(model, timing):
    """(index_1, index_2) of a constraint group's tables; index_2 is None for a pulse width."""
    if group_kind(timing) == "pulse":
        return table_slews(model, timing), None
    return table_slews(model, timing), tuple(timing.related_slews or model.slews)


def _where(model, pin, timing):
    return f"{model.name} pin {pin.name} {timing.related_pin} {timing.timing_type}"


def _finite(value):
    try:
        return not isinstance(value, (str, bytes)) and math.isfinite(value)
    except TypeError:
        return False


def _check_index(where, label, values):
    if not len(values):
        raise WriterError(f"{where}: {label} is empty")
    for value in values:
        if not _finite(value):
            raise WriterError(f"{where}: {label} holds {value!r}")
        if value < 0:
            raise WriterError(f"{where}: {label} holds a negative value, {value:.4g}")


def _is_row(value):
    return not isinstance(value, (str, bytes)) and hasattr(value, "__len__")


def _check_values(where, values, rows, columns):
    """values holds rows rows of columns values each; for columns None, rows values in one row."""
    if not _is_row(values):
        raise WriterError(f"{where}: its values are no table")
    if columns is None:
        if any(_is_row(value) for value in values):
            raise WriterError(f"{where}: a table over one index holds rows")
        if len(values) != rows:
            raise WriterError(f"{where}: {len(values)} values, but its index holds {rows}")
        found = [values]
    else:
        found = list(values)
        if len(found) != rows:
            raise WriterError(f"{where}: {len(found)} rows, but index_1 holds {rows}")
        for count, row in enumerate(found, 1):
            if not _is_row(row):
                raise WriterError(f"{where}: row {count} is one value, but index_2 holds {columns}")
            if len(row) != columns:
                raise WriterError(f"{where}: row {count} holds {len(row)} values, but index_2 holds {columns}")
    for row in found:
        for value in row:
            if not _finite(value):
                raise WriterError(f"{where}: a value is {value!r}")


def _check_tables(where, timing, kind):
    own, other = (TABLES, CONSTRAINT_TABLES) if kind == "delay" else (CONSTRAINT_TABLES, TABLES)
    group = "a delay group" if kind == "delay" else "a constraint group"
    for name in timing.tables:
        if name in other:
            raise WriterError(f"{where}: {group} cannot hold a {name} table")
        if name not in own:
            raise WriterError(f"{where}: {name} is no table of {group}")


def _check_timing(model, pin, timing):
    """A delay group's index and tables, or a constraint group's, which has no sense, loads or delay tables."""
    where = _where(model, pin, timing)
    kind = group_kind(timing)
    _check_tables(where, timing, kind)
    if kind == "delay":
        if timing.sense is None:
            raise WriterError(f"{where}: a delay group needs a timing_sense")
        if timing.related_slews is not None:
            raise WriterError(f"{where}: a delay group has no related pin transition index")
        slews = table_slews(model, timing)
        _check_index(where, "the slew index", slews)
        for name in TABLES:
            if name in timing.tables:
                loads = table_loads(model, pin, timing, name)
                _check_index(f"{where} {name}", "the load index", loads)
                _check_values(f"{where} {name}", timing.tables[name], len(slews), len(loads))
        return
    if timing.sense is not None:
        raise WriterError(f"{where}: a constraint group has no timing_sense, but {timing.sense} is given")
    if timing.loads is not None:
        raise WriterError(f"{where}: a constraint group has no load index")
    if kind == "pulse" and timing.related_slews is not None:
        raise WriterError(f"{where}: a min_pulse_width group has no related pin transition index")
    if not timing.tables:
        raise WriterError(f"{where}: a constraint group needs a rise_constraint or fall_constraint table")
    first, second = constraint_index(model, timing)
    _check_index(where, "the constrained pin transition index", first)
    if second is not None:
        _check_index(where, "the related pin transition index", second)
    for name in CONSTRAINT_TABLES:
        if name in timing.tables:
            _check_values(f"{where} {name}", timing.tables[name], len(first), None if second is None else len(second))


def is_value_text(value):
    """An attribute value as written: a bare word or one quoted string, on one line."""
    if not isinstance(value, str):
        return False
    body = value[1:-1] if len(value) >= 2 and value[0] == value[-1] == '"' else value
    return bool(body.strip()) and not any(mark in body for mark in ';{}"\n\\')


def _check_state(model):
    state = model.state
    if state.kind not in STATE_ATTRIBUTES:
        raise WriterError(f"{model.name}: state group {state.kind!r} is neither ff nor latch")
    where = f"{model.name} {state.kind} group"
    names = tuple(state.variables)
    if len(names) != 2 or any(not name or any(mark in name for mark in ' ,(){};"\n') for name in names):
        raise WriterError(f"{where}: its variables {names!r} are not two names")
    seen = set()
    for name, value in state.attributes:
        if name not in STATE_ATTRIBUTES[state.kind]:
            raise WriterError(f"{where}: {name} is no attribute of {state.kind}")
        if name in seen:
            raise WriterError(f"{where}: {name} is given twice")
        seen.add(name)
        if not is_value_text(value):
            raise WriterError(f"{where} {name}: {value!r} cannot be written as a Liberty value")


def check(models):
    """Every group that the models would write, before a line is written."""
    for model in models:
        for pin in model.pins:
            if pin.nextstate_type is not None and pin.nextstate_type not in NEXTSTATE_TYPES:
                raise WriterError(f"{model.name} pin {pin.name}: nextstate_type {pin.nextstate_type!r} is none of "
                                  f"{', '.join(sorted(NEXTSTATE_TYPES))}")
            for timing in pin.timings:
                _check_timing(model, pin, timing)
        if model.state is not None:
            _check_state(model)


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


def constraint_templates(models):
    """{(index_1, index_2 or None): template name}, one template for each index of the models'
    constraint and pulse width tables. A second index of one shape gets the suffix _2, and so on."""
    found, shapes = {}, {}
    for model in models:
        for pin in model.pins:
            for timing in pin.timings:
                if group_kind(timing) == "delay" or not timing.tables:
                    continue
                key = constraint_index(model, timing)
                if key in found:
                    continue
                if key[1] is None:
                    name = PULSE_TEMPLATE.format(rows=len(key[0]))
                else:
                    name = CONSTRAINT_TEMPLATE.format(rows=len(key[0]), columns=len(key[1]))
                shapes[name] = shapes.get(name, 0) + 1
                found[key] = name if shapes[name] == 1 else f"{name}_{shapes[name]}"
    return found


def _check_ranges(pin, model):
    for edge in ("rise", "fall"):
        value, (low, high) = getattr(pin, f"{edge}_capacitance"), getattr(pin, f"{edge}_range")
        if not low <= value <= high:
            raise WriterError(f"{model.name} pin {pin.name}: {edge}_capacitance {value * 1e15:.4g} fF lies outside "
                              f"its range, {low * 1e15:.4g} to {high * 1e15:.4g} fF")


def _pin(pin, model, names, constraint_names):
    lines = [f"    pin ({pin.name}) {{", f'      direction : {pin.direction};']
    if pin.function:
        lines.append(f'      function : "{pin.function}";')
    if pin.three_state:
        lines.append(f'      three_state : "{pin.three_state}";')
    if pin.clock:
        lines.append("      clock : true;")
    if pin.nextstate_type:
        lines.append(f"      nextstate_type : {pin.nextstate_type};")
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
        lines += ["      timing () {", f'        related_pin : "{timing.related_pin}";']
        # A constraint group's sense is None and it has no timing_sense line
        if timing.sense is not None:
            lines.append(f"        timing_sense : {timing.sense};")
        lines.append(f"        timing_type : {timing.timing_type};")
        if timing.when:
            lines.append(f'        when : "{timing.when}";')
            lines.append(f'        sdf_cond : "{timing.when}";')
        if group_kind(timing) == "delay":
            for name in TABLES:
                if name in timing.tables:
                    template = names[(table_slews(model, timing), table_loads(model, pin, timing, name))]
                    lines += _table(name, template, timing.tables[name], 8)
        else:
            template = constraint_names.get(constraint_index(model, timing))
            for name in CONSTRAINT_TABLES:
                if name in timing.tables:
                    values = timing.tables[name]
                    lines += _table(name, template, [values] if group_kind(timing) == "pulse" else values, 8)
        lines.append("      }")
    lines.append("    }")
    return lines


def _state(state):
    lines = [f"    {state.kind} ({','.join(state.variables)}) {{"]
    lines += [f"      {name} : {value};" for name, value in state.attributes]
    return lines + ["    }"]


def library_text(name, header, corner, models, comment, wire_load=None):
    """The whole file. Group-naming defaults point only at groups written here. wire_load is the
    (name, text) of one wire_load group, or None."""
    condition = corner.name
    check(models)
    names = templates(models)
    constraint_names = constraint_templates(models)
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
    for (first, second), template in constraint_names.items():
        lines += [f"  lu_table_template ({template}) {{", "    variable_1 : constrained_pin_transition;"]
        if second is not None:
            lines.append("    variable_2 : related_pin_transition;")
        lines.append(f'    index_1 ("{_index(first, 1e-9)}");')
        if second is not None:
            lines.append(f'    index_2 ("{_index(second, 1e-9)}");')
        lines.append("  }")
    for model in models:
        lines += [f"  cell ({model.name}) {{", f"    area : {number(model.area, 6)};"]
        for pin in model.pins:
            lines += _pin(pin, model, names, constraint_names)
        if model.state is not None:
            lines += _state(model.state)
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
