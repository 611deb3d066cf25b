"""Yosys and OpenROAD runs of the counter and the net tables they write."""

import math
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import find_kit

YOSYS = "yosys"
OPENROAD = "openroad"
FLOW = Path(__file__).resolve().parents[2] / "flow"
SOURCE = FLOW / "counter.v"
SYNTH_SCRIPT = FLOW / "synth.tcl"
PLACE_SCRIPT = FLOW / "place.tcl"
TOP = "counter"
NETLIST = "counter.v"
TABLE = "nets.txt"
# A safety net only. The whole flow takes about a second.
TIMEOUT = 300

UTILISATION = 40
DENSITY = 0.6
DENSE = 0.75
PIN_SEED = 1
# Other pin orders, placed only to report how far the gate's figure moves with the draw
SCORE_SEEDS = tuple(range(2, 13))

HEADER = "net fanout port pins half_perimeter_um"
_WIDTH = re.compile(r"output\s+reg\s+\[(\d+):0\]\s+count\b")
_END = re.compile(r"^end (\d+) nets (\d+) instances$")
_TAIL = 20


class FlowError(RuntimeError):
    pass


@dataclass(frozen=True)
class Net:
    name: str
    fanout: int
    port: bool
    pins: int
    length: float


@dataclass
class Placement:
    table: Path
    nets: list
    instances: int
    seconds: float = 0.0

    @property
    def total(self):
        return sum(net.length for net in self.nets)


@dataclass
class Flow:
    netlist: Path
    first: Placement
    second: Placement
    dense: Placement
    seconds: float = 0.0
    versions: dict = field(default_factory=dict)
    scores: dict = field(default_factory=dict)
    width: int = 0
    synthesis_seconds: float = 0.0


def _tail(text):
    return "\n".join(text.strip().splitlines()[-_TAIL:])


def _run(command, folder, environment, label):
    """Runs one tool in its folder, keeps its output in a log beside it and returns that output."""
    for script in (SOURCE, SYNTH_SCRIPT, PLACE_SCRIPT):
        if not script.is_file():
            raise FlowError(f"{script}: flow file is missing")
    folder.mkdir(parents=True, exist_ok=True)
    # Yosys's abc hangs with a long TMPDIR where TERM is unset or dumb, so every tool gets /tmp.
    # One thread each, because the machine is shared with long ngspice runs.
    environment = os.environ | {"TMPDIR": "/tmp", "OMP_NUM_THREADS": "1"} | environment
    log = folder / f"{label}.log"
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, text=True, timeout=TIMEOUT, env=environment)
    except FileNotFoundError:
        raise FlowError(f"{folder}: {label} ({command[0]}) is not on PATH") from None
    except subprocess.TimeoutExpired as error:
        output = error.stdout if isinstance(error.stdout, str) else (error.stdout or b"").decode(errors="replace")
        raise FlowError(f"{folder}: {label} did not finish within {TIMEOUT} s. Last output:\n{_tail(output)}") from None
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise FlowError(f"{folder}: {label} exited with status {done.returncode}. Last output:\n{_tail(done.stdout)}")
    return done.stdout


def _version(command):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        raise FlowError(f"{command[0]} is not on PATH or does not answer {command[1]}") from None
    return done.stdout.strip().splitlines()[-1] if done.stdout.strip() else ""


# Synthesis

def counter_width(source=None):
    """Bits of the counter's count output."""
    source = Path(source or SOURCE)
    try:
        found = _WIDTH.search(source.read_text())
    except OSError as error:
        raise FlowError(f"{source}: cannot be read ({error.strerror})") from None
    if not found:
        raise FlowError(f"{source}: no 'output reg [N:0] count' port, so the counter's width is not known")
    return int(found.group(1)) + 1


def synthesise(folder, kit=None, source=None):
    """Maps the counter to kit cells in folder and returns the netlist path."""
    kit = kit or find_kit()
    folder = Path(folder)
    source = Path(source or SOURCE)
    if not source.is_file():
        raise FlowError(f"{source}: counter source is missing")
    netlist = folder / NETLIST
    netlist.unlink(missing_ok=True)
    (folder / "yosys.log").unlink(missing_ok=True)
    environment = {"ISOCHRON_SOURCE": str(source.resolve()), "ISOCHRON_LIBERTY": str(kit.typ_liberty),
                   "ISOCHRON_NETLIST": str(netlist.resolve())}
    try:
        output = _run([YOSYS, "-c", str(SYNTH_SCRIPT)], folder, environment, "yosys")
    except FlowError as error:
        log = folder / "yosys.log"
        said = [line.strip() for line in log.read_text().splitlines() if "ERROR" in line] if log.is_file() else []
        if not said:
            raise
        raise FlowError(f"{source}: Yosys cannot read or map the counter: '{said[0]}' ({log})") from error

    # abc's own notes are left alone. Anything Yosys warns about fails the run.
    for line in output.splitlines():
        if line.startswith(("Warning:", "ERROR:")):
            raise FlowError(f"{folder / 'yosys.log'}: Yosys says '{line.strip()}'")
    if not netlist.is_file():
        raise FlowError(f"{folder}: Yosys wrote no netlist {netlist.name}. Last output:\n{_tail(output)}")
    return netlist


# Placement

def place(netlist, folder, kit=None, density=DENSITY, pin_seed=None, slots=None):
    """Places the mapped netlist in folder and returns its Placement. pin_seed None leaves the pins to
    place_pins, a number places them one by one in an order shuffled with that seed."""
    kit = kit or find_kit()
    folder = Path(folder)
    table = folder / TABLE
    if table.exists():
        table.unlink()
    clock = time.perf_counter()
    tech_lef = kit.tech_lef
    if not tech_lef.is_file():
        raise FlowError(f"{tech_lef}: kit file is missing")
    environment = {"ISOCHRON_TECH_LEF": str(tech_lef),
                   "ISOCHRON_CELL_LEF": str(kit.lef),
                   "ISOCHRON_LIBERTY": str(kit.typ_liberty),
                   "ISOCHRON_NETLIST": str(Path(netlist).resolve()),
                   "ISOCHRON_TOP": TOP,
                   "ISOCHRON_UTILISATION": str(UTILISATION),
                   "ISOCHRON_DENSITY": str(density),
                   "ISOCHRON_PIN_SEED": "" if pin_seed is None else str(int(pin_seed)),
                   "ISOCHRON_TABLE": str(table.resolve()),
                   "ISOCHRON_SLOTS": str(Path(slots or folder / "slots.txt").resolve())}
    output = _run([OPENROAD, "-no_init", "-no_splash", "-exit", str(PLACE_SCRIPT)], folder, environment,
                  "openroad")

    # A warning here has so far always meant a step that did less than asked, such as pins left unplaced.
    for line in output.splitlines():
        if line.startswith(("[WARNING", "[ERROR", "Error:")):
            raise FlowError(f"{folder / 'openroad.log'}: OpenROAD says '{line.strip()}'")
    if not table.is_file():
        raise FlowError(f"{folder}: OpenROAD wrote no net table {table.name}. Last output:\n{_tail(output)}")
    nets, instances = read_table(table)
    return Placement(table, nets, instances, time.perf_counter() - clock)


# Net tables

def _row(path, number, line):
    words = line.split()
    where = f"{path}, line {number}"
    if len(words) != 5:
        raise FlowError(f"{where}: net row has {len(words)} fields, not 5: '{line.strip()}'")
    name, fanout, port, pins, length = words
    try:
        fanout, pins = int(fanout), int(pins)
    except ValueError:
        raise FlowError(f"{where}: fanout and pin count must be whole numbers: '{line.strip()}'") from None
    if port not in ("0", "1"):
        raise FlowError(f"{where}: port flag is '{port}', not 0 or 1")
    if pins == 0:
        raise FlowError(f"{where}: net {name} has no pins, so it has no length")
    if fanout < 0 or fanout >= pins:
        raise FlowError(f"{where}: net {name} has {pins} pins, too few for a driver and fanout {fanout}")
    try:
        value = float(length)
    except ValueError:
        raise FlowError(f"{where}: half-perimeter '{length}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise FlowError(f"{where}: half-perimeter {length} is not a length")
    return Net(name, fanout, port == "1", pins, value)


def read_table(path):
    """[Net] and the instance count of one net table. Every line must read, and the end line must count the rows."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FlowError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines or lines[0].strip() != HEADER:
        raise FlowError(f"{path}, line 1: header is not '{HEADER}'")

    nets, names, end = [], set(), None
    for number, line in enumerate(lines[1:], 2):
        if end is not None:
            raise FlowError(f"{path}, line {number}: text after the end line: '{line.strip()}'")
        found = _END.match(line.strip())
        if found:
            end = (number, int(found.group(1)), int(found.group(2)))
            continue
        net = _row(path, number, line)
        if net.name in names:
            raise FlowError(f"{path}, line {number}: net {net.name} is given twice")
        names.add(net.name)
        nets.append(net)

    if end is None:
        raise FlowError(f"{path}: no end line, so the table may be cut short")
    number, count, instances = end
    if count != len(nets):
        raise FlowError(f"{path}, line {number}: the end line counts {count} nets, the table holds {len(nets)}")
    if not nets:
        raise FlowError(f"{path}: the table holds no nets")
    return nets, instances


# Whole flow

def run_flow(build="build/wires", kit=None, pin_seed=PIN_SEED, score_seeds=SCORE_SEEDS):
    """Synthesis, the first placement and the second with its pins shuffled over the same slots, the
    denser placement, and more shuffles whose figures are reported as a score. Each run has its own
    folder."""
    kit = kit or find_kit()
    root = Path(build)
    versions = {"yosys": _version([YOSYS, "-V"]), "openroad": _version([OPENROAD, "-version"])}
    width = counter_width()
    clock = time.perf_counter()
    netlist = synthesise(root / "synth", kit)
    synthesis_seconds = time.perf_counter() - clock
    first = place(netlist, root / "first", kit)
    slots = root / "first" / "slots.txt"
    second = place(netlist, root / "second", kit, pin_seed=pin_seed, slots=slots)
    dense = place(netlist, root / "dense", kit, density=DENSE)
    scores = {seed: place(netlist, root / f"seed{seed}", kit, pin_seed=seed, slots=slots) for seed in score_seeds}
    return Flow(netlist, first, second, dense, time.perf_counter() - clock, versions, scores, width,
                synthesis_seconds)
