"""A loaded circuit in the worker's session, with cached runs."""

import inspect
from pathlib import Path

from . import cache as cache_module
from .decks import OPTIONS, node, pwl_command, reached_files, render
from .pull import SWITCH_MODEL, pull_lines
from .session import Session


class Bench:
    """One worker's view of ngspice: a circuit a (corner, deck) pair, reloaded only when it changes."""

    def __init__(self, kit, folder, cache, measurement):
        self.kit = kit
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.session = Session(osdi=kit.osdi)
        self.version = self.session.version()
        self.cache = cache
        self.measurement = measurement
        self.deck_text = None
        self.deck_path = None
        self.runs = 0
        self.reached = None

    def use(self, name, template, **fields):
        text = render(template, **fields)
        path = self.folder / f"{name}.sp"
        if text != self.deck_text or self.session.circuit != str(path):
            path.write_text(text)
            self.session.load(path)
            self.deck_text = text
            self.deck_path = path

    def key(self, commands):
        # The files that a deck reaches are found once a deck; their digests still follow each file's stamp.
        if self.reached is None or self.reached[0] != self.deck_text:
            self.reached = (self.deck_text, reached_files(self.deck_text, self.folder))
        return cache_module.run_key(self.deck_text, self.folder, commands, self.version, self.kit.osdi, self.measurement,
                                    self.reached[1])

    def simulate(self, commands, stop, tmax, saves, uic=False):
        for line in commands:
            self.session.checked(line)
        self.runs += 1
        return self.session.transient(min(tmax, stop / 200), stop, tmax, saves, uic)

    def sweep(self, commands, line, saves):
        for command in commands:
            self.session.checked(command)
        self.runs += 1
        return self.session.dc(line, saves)


def cell_deck_fields(kit, corner, cell, ports, inputs, outputs, three_state=(), currents=()):
    """Fields of cell.sp. A three-state output also gets a pull network, and `currents` are device
    currents that the disable runs read."""
    sources = "\n".join(f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in inputs)
    loads = [f"cload_{node(pin)} {node(pin)} 0 1f" for pin in outputs]
    for pin in three_state:
        loads += pull_lines(node(pin))
    if three_state:
        loads.append(SWITCH_MODEL)
    loads = "\n".join(loads)
    saves = " ".join([*(f"v({node(pin)})" for pin in outputs), *(f"i(v{node(pin)})" for pin in inputs), *currents])
    port_nodes = " ".join("vdd" if p.upper() == "VDD" else "vss" if p.upper() == "VSS" else node(p) for p in ports)
    return dict(cell=cell, corner=corner.name, corner_lib=kit.corner_lib, mos=corner.mos, netlist=kit.netlist,
                temp=corner.temp, vdd=corner.vdd, options=OPTIONS, sources=sources, ports=port_nodes,
                loads=loads, saves=saves)


def source_code_digest(*modules):
    return cache_module.digest([inspect.getsource(module) for module in modules])

