"""Side states of one pin grouped into Liberty timing groups: cube `when` merges and default groups that bound them."""

import itertools
from dataclasses import dataclass, field, replace

import numpy as np

from .logic import Function, FunctionError
from .tables import worst_unseen

# Side states merge only where every table agrees within 1 % or 0.5 ps, whichever is larger.
MERGE_FRACTION = 0.01
MERGE_FLOOR = 0.5e-12

OUTPUT_EDGES = ("rise", "fall")

# Arc classes of the reports and histograms
SINGLE, WHEN_UNATE, WHEN_NON_UNATE, DEFAULT = ("single state", "when, one sense", "when, non-unate pin", "default")
THREE_STATE = "three-state"
SEQUENTIAL = "flip-flop"
CLASSES = (SINGLE, WHEN_UNATE, WHEN_NON_UNATE, DEFAULT, THREE_STATE, SEQUENTIAL)
SENSES = ("positive_unate", "negative_unate")
# A flop's groups: one of a state or of a cube of states, and the default that bounds its states
FLOP_KINDS = ("sequential", "sequential_default")


class GroupError(ValueError):
    pass


def delay_table(edge):
    return f"cell_{edge}"


def transition_table(edge):
    return f"{edge}_transition"


@dataclass
class State:
    """One sensitising side state of a pin: its tables by Liberty name and its unseen points by output edge."""

    side: tuple
    sense: str
    tables: dict
    unseen: dict = field(default_factory=dict)  # output edge: [(slew, load, delay, transition)]

    @property
    def label(self):
        return " ".join(f"{pin}={level}" for pin, level in self.side) or "no side pins"


@dataclass
class Group:
    """Side states written as one timing group; `cube` holds the side pins that its `when` fixes."""

    sense: str
    cube: tuple
    states: list

    @property
    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.cube)


def agree(first, second):
    """Every point within 1 % of the larger value or 0.5 ps, whichever is larger."""
    a, b = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if a.shape != b.shape:
        raise GroupError(f"tables of shapes {a.shape} and {b.shape} cannot be compared")
    bound = np.maximum(MERGE_FRACTION * np.maximum(np.abs(a), np.abs(b)), MERGE_FLOOR)
    return bool(np.all(np.abs(a - b) <= bound))


def states_agree(states):
    """Every pair of states agrees in every table that either has."""
    for first, second in itertools.combinations(states, 2):
        if set(first.tables) != set(second.tables):
            return False
        if not all(agree(first.tables[name], second.tables[name]) for name in first.tables):
            return False
    return True


def merge(states):
    """Groups of one sense: the largest cubes of side states whose tables agree, then single states.

    A cube fixes some side pins and leaves the others free. It is taken only when every assignment it
    covers is a state of the list and not yet in a group, so its `when` allows no state outside it.
    """
    if not states:
        return []
    senses = {state.sense for state in states}
    if len(senses) != 1:
        raise GroupError(f"states of senses {sorted(senses)} cannot share a group")
    pins = [pin for pin, _ in states[0].side]
    order = {state.side: index for index, state in enumerate(states)}
    if len(order) != len(states):
        raise GroupError("a side state is listed twice")
    if any([pin for pin, _ in state.side] != pins for state in states):
        raise GroupError("side states over different pins cannot be grouped")

    candidates = []
    for fixed in itertools.product((0, 1, None), repeat=len(pins)):
        choices = [(level,) if level is not None else (0, 1) for level in fixed]
        covered = [tuple(zip(pins, levels)) for levels in itertools.product(*choices)]
        if all(side in order for side in covered):
            cube = tuple((pin, level) for pin, level in zip(pins, fixed) if level is not None)
            candidates.append((cube, covered))
    candidates.sort(key=lambda item: (-len(item[1]), min(order[side] for side in item[1])))

    groups, taken = [], set()
    by_side = {state.side: state for state in states}
    for cube, covered in candidates:
        if taken.intersection(covered):
            continue
        members = sorted((by_side[side] for side in covered), key=lambda state: order[state.side])
        if len(members) > 1 and not states_agree(members):
            continue
        groups.append(Group(states[0].sense, cube, members))
        taken.update(covered)
    groups.sort(key=lambda group: order[group.states[0].side])
    return groups


def greatest(states, edge):
    """(delay, transition) of one output edge that bound every state: at each point the greatest
    delay and, on its own, the greatest transition over the states. Both stay continuous where two
    states cross in delay, which the transition of the latest state does not."""
    name, slope = delay_table(edge), transition_table(edge)
    having = [state for state in states if name in state.tables or slope in state.tables]
    if not having:
        raise GroupError(f"no state has a {name} table")
    missing = [f"[{state.label}] has no {table}" for state in states for table in (name, slope)
               if table not in state.tables]
    if missing:
        raise GroupError(f"a bound over the states needs every state's tables, but {missing[0]}")
    delays = [np.asarray(state.tables[name], dtype=float) for state in states]
    transitions = [np.asarray(state.tables[slope], dtype=float) for state in states]
    if len({table.shape for table in delays + transitions}) != 1:
        raise GroupError(f"the states' {name} and {slope} tables differ in shape")
    return np.max(delays, axis=0), np.max(transitions, axis=0)


def group_tables(states):
    tables = {}
    for edge in OUTPUT_EDGES:
        if any(delay_table(edge) in state.tables or transition_table(edge) in state.tables for state in states):
            delay, transition = greatest(states, edge)
            tables[delay_table(edge)] = delay.tolist()
            tables[transition_table(edge)] = transition.tolist()
    return tables


def greatest_direct(states, edge, where):
    """[(slew, load, delay, transition)] at each unseen point of one output edge: the greatest delay
    and, on its own, the greatest transition of the states' direct runs."""
    missing = [state.label for state in states if edge not in state.unseen]
    if missing:
        raise GroupError(f"{where}: no unseen point was run for [{missing[0]}] on the {edge} edge")
    points = [[(slew, load) for slew, load, _, _ in state.unseen[edge]] for state in states]
    if any(found != points[0] for found in points):
        raise GroupError(f"{where}: the states were checked at different unseen points")
    if not points[0]:
        raise GroupError(f"{where}: no unseen point was run on the {edge} edge")
    found = []
    for index, (slew, load) in enumerate(points[0]):
        found.append((slew, load, max(state.unseen[edge][index][2] for state in states),
                      max(state.unseen[edge][index][3] for state in states)))
    return found


def pin_sense(states):
    senses = {state.sense for state in states}
    return senses.pop() if len(senses) == 1 else "non_unate"


@dataclass
class Written:
    """One timing group as written: sense, when (None for a plain or default group), tables and states."""

    sense: str
    when: str
    tables: dict
    states: list
    kind: str  # single, when, default, three_state, sequential, sequential_default
    pin_sense: str = None
    timing_type: str = "combinational"

    @property
    def arc_class(self):
        if self.kind == "three_state":
            return THREE_STATE
        if self.kind in FLOP_KINDS:
            return SEQUENTIAL
        if self.kind == "single":
            return SINGLE
        if self.kind == "default":
            return DEFAULT
        return WHEN_NON_UNATE if self.pin_sense == "non_unate" else WHEN_UNATE


def merge_senses(states):
    """Cube groups of each sense in turn, positive first."""
    groups = []
    for sense in SENSES:
        groups += merge([state for state in states if state.sense == sense])
    return groups


def representative(group):
    """The state whose grid a merged group shares: the one with the greatest summed delay at the probes."""
    def total(state):
        return sum(float(np.sum(state.tables[delay_table(edge)])) for edge in OUTPUT_EDGES
                   if delay_table(edge) in state.tables)
    return max(group.states, key=total)


def timing_groups(states, merged=None):
    """The timing groups of one pin and output, in the order that they are written.

    `merged` holds the side states of each group as the probe points grouped them; without it the
    states are merged on their own tables.
    """
    if not states:
        raise GroupError("no sensitising side state")
    if merged is None:
        groups = merge_senses(states)
    else:
        by_side = {state.side: state for state in states}
        listed = [side for sides in merged for side in sides]
        if sorted(listed) != sorted(by_side):
            raise GroupError("the merged groups do not cover every sensitising state exactly once")
        groups = []
        for sides in merged:
            members = [by_side[side] for side in sides]
            fixed = [(pin, level) for pin, level in members[0].side
                     if all(dict(member.side)[pin] == level for member in members)]
            groups.append(Group(members[0].sense, tuple(fixed), members))
    sense = pin_sense(states)
    if len(groups) == 1:
        return [Written(groups[0].sense, None, group_tables(states), list(states), "single", sense)]
    written = [Written(group.sense, group.when, group_tables(group.states), group.states, "when", sense)
               for group in groups]
    written.append(Written(sense, None, group_tables(states), list(states), "default", sense))
    return written


def three_state_group(states, timing_type, kind="three_state"):
    """One enable, disable or flop group, each output edge taken from the one side state that gives it."""
    if not states:
        raise GroupError(f"no side state for the {timing_type} group")
    senses = {state.sense for state in states}
    if len(senses) != 1:
        raise GroupError(f"{timing_type} states of senses {sorted(senses)} cannot share a group")
    tables = {}
    for edge in OUTPUT_EDGES:
        having = [state for state in states if delay_table(edge) in state.tables]
        if len(having) > 1:
            labels = ", ".join(state.label for state in having)
            raise GroupError(f"{timing_type}: the states [{labels}] all give the {edge} edge, and these benches "
                             "write one state an edge")
        if having:
            for name in (delay_table(edge), transition_table(edge)):
                if name in having[0].tables:
                    tables[name] = np.asarray(having[0].tables[name], dtype=float).tolist()
    return Written(senses.pop(), None, tables, list(states), kind, None, timing_type)


def flop_groups(states, timing_type):
    """The groups of one flop arc. Where each output edge comes from one state (clock to output),
    one group takes each edge from its state. Where several states give the same edges (a clear
    timed from every level of the clock and the data), the states whose tables agree merge into cube
    groups, each with its `when`, and a default group bounds them all, as for a combinational pin."""
    if not states:
        raise GroupError(f"no side state for the {timing_type} group")
    edges = [{edge for edge in OUTPUT_EDGES if delay_table(edge) in state.tables} for state in states]
    if all(not (first & second) for first, second in itertools.combinations(edges, 2)):
        return [three_state_group(states, timing_type, "sequential")]
    if any(found != edges[0] for found in edges):
        raise GroupError(f"{timing_type}: the states give different output edges, some shared, which these "
                         "benches do not write")
    # The same groups as a combinational pin's, under the flop's kinds and timing type.
    kinds = {"single": "sequential", "when": "sequential", "default": "sequential_default"}
    return [replace(group, kind=kinds[group.kind], pin_sense=None, timing_type=timing_type)
            for group in timing_groups(states)]


def check_when(function, inputs, pin, when, sense, where):
    """Every input assignment that `when` allows toggles the output through `pin` with `sense`."""
    try:
        condition = Function.parse(when)
    except FunctionError as error:
        raise GroupError(f"{where}: when '{when}': {error}") from None
    others = [other for other in inputs if other != pin]
    unknown = condition.pins - set(others)
    if unknown:
        raise GroupError(f"{where}: when '{when}' names {', '.join(sorted(unknown))}, which are not side pins of {pin}")
    allowed = 0
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        if not condition(side):
            continue
        allowed += 1
        low, high = function(side | {pin: 0}), function(side | {pin: 1})
        state = " ".join(f"{other}={level}" for other, level in side.items())
        if low == high:
            raise GroupError(f"{where}: when '{when}' allows [{state}], where {pin} does not move the output")
        found = "positive_unate" if high else "negative_unate"
        if found != sense:
            raise GroupError(f"{where}: when '{when}' allows [{state}], where {pin} is {found}, not {sense}")
    if not allowed:
        raise GroupError(f"{where}: when '{when}' allows no state")
    return allowed


def unseen_checks(table_label, grid, written, where):
    """Check rows of one written group at its unseen points.

    A default group is compared with the greatest delay and the greatest transition of its states at
    each point. Any other group is compared with every state that it covers, so a merge that hides a
    slower state fails, and the row names the worst.
    """
    rows = []
    for edge in OUTPUT_EDGES:
        if delay_table(edge) not in written.tables:
            continue
        if written.kind in ("default", "sequential_default"):
            compared = [("greatest of the states", greatest_direct(written.states, edge, where))]
        else:
            # A three-state group takes each edge from one state, so only that state is compared.
            covering = [state for state in written.states
                        if written.kind not in ("three_state", "sequential") or delay_table(edge) in state.tables]
            missing = [state.label for state in covering if edge not in state.unseen]
            if missing:
                raise GroupError(f"{where}: no unseen point was run for [{missing[0]}] on the {edge} edge")
            compared = [(state.label, state.unseen[edge]) for state in covering]
        for name, position in ((delay_table(edge), 2), (transition_table(edge), 3)):
            if name not in written.tables:
                continue
            worst = None
            for label, direct in compared:
                points = [(point[0], point[1], point[position]) for point in direct]
                try:
                    found = worst_unseen(grid, written.tables[name], points)
                except ValueError:
                    raise GroupError(f"{where}: no unseen point was run for {name}") from None
                if worst is None or found[0] > worst[1][0]:
                    worst = (label, found)
            label, (ratio, where_at, table, value) = worst
            rows.append({"table": f"{table_label}/{name}", "class": written.arc_class, "state": label, "ratio": ratio,
                         "slew": where_at[0], "load": where_at[1], "table_value": table, "direct": value,
                         "error_pct": 100 * (table - value) / value})
    return rows
