"""Wire-load models fitted to the half-perimeters of placed nets."""

import math
import os
import statistics
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# Fewest internal nets of one fanout that give it a fanout_length. With fewer, one pin order moves
# the median by tens of percent (design review T17).
MIN_NETS = 10
WIRE_LOAD_BOUND = 0.10
# Other pin orders within the bound that the score aims at, out of the eleven placed
SCORE_GOAL = 9
SCORE_PREFIX = "isochron:wires:score/"
NAME = "isochron_counter"
# The group's resistance and capacitance a micron are the mean of these layers, where the counter's
# nets are routed.
LAYERS = ("Metal2", "Metal3")


class WireLoadError(ValueError):
    pass


@dataclass
class WireLoadFit:
    lengths: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)
    excluded: dict = field(default_factory=dict)
    slope: float = 0.0
    port_lengths: dict = field(default_factory=dict)
    port_counts: dict = field(default_factory=dict)
    # Median of every internal fanout with a sink, fitted or not
    medians: dict = field(default_factory=dict)


@dataclass
class Judgement:
    errors: dict
    median: float
    bound: float = WIRE_LOAD_BOUND

    @property
    def passed(self):
        return self.median <= self.bound


def _groups(nets):
    groups = {}
    for net in nets:
        if not math.isfinite(net.length) or net.length < 0:
            raise WireLoadError(f"net {net.name}: half-perimeter {net.length} is not a length")
        groups.setdefault(net.fanout, []).append(net.length)
    return dict(sorted(groups.items()))


def fanout_lengths(nets):
    """Median half-perimeter a fanout, {fanout: count} of the nets behind it, and {fanout: count} of
    those left out with fewer than MIN_NETS nets or no sink."""
    lengths, counts, excluded = {}, {}, {}
    for fanout, values in _groups(nets).items():
        if fanout < 1 or len(values) < MIN_NETS:
            excluded[fanout] = len(values)
            continue
        lengths[fanout] = statistics.median(values)
        counts[fanout] = len(values)
    return lengths, counts, excluded


def slope(lengths):
    # Least-squares slope of length against fanout through every fitted point, so one noisy last
    # fanout does not set the extension alone. A slope that is not positive is an error.
    if len(lengths) < 2:
        raise WireLoadError(f"a slope needs two fitted fanouts, the fit has {len(lengths)}")
    fanouts = sorted(lengths)
    mean_fanout = statistics.fmean(fanouts)
    mean_length = statistics.fmean(lengths[fanout] for fanout in fanouts)
    spread = sum((fanout - mean_fanout) ** 2 for fanout in fanouts)
    value = sum((fanout - mean_fanout) * (lengths[fanout] - mean_length) for fanout in fanouts) / spread
    if not value > 0:
        raise WireLoadError(f"the length does not grow with fanout (slope {value:.4g} um a fanout over fanouts "
                            f"{', '.join(map(str, fanouts))}), so the table cannot be extended")
    return value


def fit(nets):
    """Fits internal nets only. Nets that reach a top-level port are kept apart for the report."""
    internal = [net for net in nets if not net.port]
    port = [net for net in nets if net.port]
    if not internal:
        raise WireLoadError("no internal nets to fit")
    lengths, counts, excluded = fanout_lengths(internal)
    result = WireLoadFit(lengths, counts, excluded, slope(lengths))
    result.medians = {fanout: statistics.median(values) for fanout, values in _groups(internal).items() if fanout >= 1}
    for fanout, values in _groups(port).items():
        result.port_lengths[fanout] = statistics.median(values)
        result.port_counts[fanout] = len(values)
    return result


def check_distinct(first, second):
    """The two placements must hold the same nets with different lengths. Equal lengths would pass any gate."""
    first_lengths = {net.name: net.length for net in first}
    second_lengths = {net.name: net.length for net in second}
    if first_lengths.keys() != second_lengths.keys():
        missing = sorted(first_lengths.keys() ^ second_lengths.keys())
        raise WireLoadError(f"the placements hold different nets ({', '.join(missing[:5])})")
    if first_lengths == second_lengths:
        raise WireLoadError(f"the two placements give the same half-perimeter for every one of "
                            f"{len(first_lengths)} nets, so they cannot test the model")


def judge(model, placed):
    """Relative error of the model's lengths from a second placement's medians, over the fanouts both fit."""
    common = sorted(model.lengths.keys() & placed.lengths.keys())
    if not common:
        raise WireLoadError("the model and the second placement fit no fanout in common")
    errors = {}
    for fanout in common:
        if placed.lengths[fanout] <= 0:
            raise WireLoadError(f"fanout {fanout}: the second placement's median length is zero")
        errors[fanout] = abs(model.lengths[fanout] - placed.lengths[fanout]) / placed.lengths[fanout]
    return Judgement(errors, statistics.median(errors.values()))


# Reading the table

def read_length(lengths, slope_value, fanout):
    """(length, how) that OpenSTA reads from a wire_load group at fanout: linear between the fitted
    fanouts, and along the slope below the first or past the last, never below zero."""
    if not lengths:
        raise WireLoadError("the table holds no fanout lengths")
    fanouts = sorted(lengths)
    first, last = fanouts[0], fanouts[-1]
    if fanout in lengths:
        return lengths[fanout], "fitted"
    if fanout < first:
        return max(0.0, lengths[first] - (first - fanout) * slope_value), f"below fanout {first}, by the slope"
    if fanout > last:
        return lengths[last] + (fanout - last) * slope_value, f"past fanout {last}, by the slope"
    lower = max(value for value in fanouts if value < fanout)
    upper = min(value for value in fanouts if value > fanout)
    share = (fanout - lower) / (upper - lower)
    return lengths[lower] + share * (lengths[upper] - lengths[lower]), f"between fanouts {lower} and {upper}"


def unfitted(model, *placements):
    """{fanout: (nets, read length, how, [placement medians])} of every fanout the fit left out with
    too few internal nets, read from the table and set beside each placement's own median."""
    rows = {}
    for fanout, count in model.excluded.items():
        if fanout < 1:
            continue
        length, how = read_length(model.lengths, model.slope, fanout)
        rows[fanout] = (count, length, how, [placement.medians.get(fanout) for placement in placements])
    return rows


# The score of the other pin orders

@dataclass
class Score:
    medians: dict
    median: float
    within: int
    bound: float = WIRE_LOAD_BOUND
    goal: int = SCORE_GOAL


def score(medians, bound=WIRE_LOAD_BOUND, goal=SCORE_GOAL):
    """The median over other pin orders of their gate figures, and how many are within the bound."""
    if not medians:
        raise WireLoadError("the score has no other pin order")
    for seed, value in medians.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
            raise WireLoadError(f"pin order {seed}: median error {value!r} is not a figure")
    return Score(dict(medians), statistics.median(medians.values()),
                 sum(value <= bound for value in medians.values()), bound, goal)


def score_misses(found):
    """{pending key: figure text} of the score's missed figures."""
    values = sorted(found.medians.values())
    spread = (f"{len(values)} other pin orders read {100 * values[0]:.2f} % to {100 * values[-1]:.2f} %, "
              f"median {100 * found.median:.2f} %, and {found.within} of {len(values)} are within "
              f"{100 * found.bound:g} %")
    misses = {}
    if found.median > found.bound:
        misses[f"{SCORE_PREFIX}median"] = spread
    if found.within < found.goal:
        misses[f"{SCORE_PREFIX}within"] = spread
    return misses


def score_problems(found, listed, pending="the pending list"):
    """A missed figure of the score must stand in the list with this run's figures, and a listed one must
    still be missed. listed is {key: reason}."""
    misses = score_misses(found)
    problems = []
    for key, figure in misses.items():
        if key not in listed:
            problems.append(f"the wire-load score misses ({figure}), and {key} does not stand in {pending}")
        elif figure not in listed[key]:
            problems.append(f"{key} in {pending} does not give this run's figures: {figure}")
    for key in listed:
        if key.startswith(SCORE_PREFIX) and key not in misses:
            problems.append(f"{key} stands in {pending}, but the wire-load score meets it")
    return problems


# Liberty text

def _number(value):
    return f"{value:.6g}"


def wire_load_group(name, lengths, slope, resistance, capacitance, area=0.0):
    """One wire_load group. resistance in kohm and capacitance in pF a micron, lengths in microns."""
    if not name or any(character in name for character in '"\\{}') or any(c.isspace() for c in name):
        raise WireLoadError(f"'{name}' cannot name a wire_load group")
    if not lengths:
        raise WireLoadError(f"wire_load {name}: no fanout lengths")
    for label, value in (("resistance", resistance), ("capacitance", capacitance), ("area", area),
                         ("slope", slope)):
        if not math.isfinite(value) or value < 0:
            raise WireLoadError(f"wire_load {name}: {label} {value} is not a finite number of zero or more")
    if not slope > 0:
        raise WireLoadError(f"wire_load {name}: slope {slope} is not positive")

    lines = [f'wire_load ("{name}") {{',
             f"  capacitance : {_number(capacitance)};",
             f"  resistance : {_number(resistance)};",
             f"  area : {_number(area)};",
             f"  slope : {_number(slope)};"]
    for fanout in sorted(lengths):
        length = lengths[fanout]
        if isinstance(fanout, bool) or not isinstance(fanout, int) or fanout < 1:
            raise WireLoadError(f"wire_load {name}: fanout {fanout!r} is not a whole number above zero")
        if not math.isfinite(length) or length <= 0:
            raise WireLoadError(f"wire_load {name}: fanout {fanout} length {length} is not positive")
        lines.append(f"  fanout_length ({fanout}, {_number(length)});")
    lines.append("}")
    return "\n".join(lines) + "\n"


# The committed model, which every characterisation reads

def model_text(fit, command):
    lines = [f"# Generated by {command}: the median half-perimeter of the counter's internal nets of each",
             "# fanout in its first placement, in um, and the slope past the last one",
             f'name = "{NAME}"', f"slope = {_number(fit.slope)}", "", "[fanout_length]"]
    lines += [f'"{fanout}" = {_number(length)}' for fanout, length in sorted(fit.lengths.items())]
    return "\n".join(lines) + "\n"


def read_model(path):
    """(name, {fanout: um}, slope) of a model file written by model_text."""
    file = os.fspath(path)
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise WireLoadError(f"{file}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise WireLoadError(f"{file}: not valid TOML ({error})") from None
    unknown = set(data) - {"name", "slope", "fanout_length"}
    if unknown:
        raise WireLoadError(f"{file}: key '{sorted(unknown)[0]}' is not known (known: name, slope, fanout_length)")
    for key in ("name", "slope", "fanout_length"):
        if key not in data:
            raise WireLoadError(f"{file}: '{key}' is missing")
    if not isinstance(data["name"], str) or not isinstance(data["fanout_length"], dict):
        raise WireLoadError(f"{file}: name must be a string and fanout_length a table")
    lengths = {}
    for key, value in data["fanout_length"].items():
        if not key.isdigit() or isinstance(value, bool) or not isinstance(value, (int, float)):
            raise WireLoadError(f"{file}: fanout_length '{key}' = {value!r} is not a fanout and a length")
        lengths[int(key)] = float(value)
    slope_value = data["slope"]
    if isinstance(slope_value, bool) or not isinstance(slope_value, (int, float)):
        raise WireLoadError(f"{file}: slope {slope_value!r} is not a number")
    # wire_load_group refuses a bad name, length or slope with the group named.
    wire_load_group(data["name"], lengths, float(slope_value), 0.0, 0.0)
    return data["name"], lengths, float(slope_value)


def corner_group(path, layers):
    """(name, Liberty text) of the model at a corner: R and C a micron the mean of LAYERS, in kohm and pF."""
    name, lengths, slope_value = read_model(path)
    resistance = statistics.fmean(layers[layer].resistance for layer in LAYERS) / 1e3
    capacitance = statistics.fmean(layers[layer].capacitance for layer in LAYERS) / 1e-12
    return name, wire_load_group(name, lengths, slope_value, resistance, capacitance)
