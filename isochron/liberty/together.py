"""Every corner's library loaded into one OpenSTA session, with a netlist that holds every cell."""

import os
import subprocess
from pathlib import Path

from .reader import read_library, text

STA = "sta"
SCRIPT = Path(__file__).with_name("together.tcl")
SETUP_VARIABLE = "ISOCHRON_TOGETHER_SETUP"
# A safety net only
TIMEOUT = 300


class TogetherError(RuntimeError):
    pass


def cell_pins(library):
    """{cell: (inputs, outputs)} of a library, in its order."""
    found = {}
    for cell in read_library(library, TogetherError).get_groups("cell"):
        pins = {}
        for group in cell.get_groups("pin"):
            for pin in group.args:
                pins[text(pin)] = text(group.get("direction"))
        found[text(cell.args[0])] = ([pin for pin, way in pins.items() if way == "input"],
                                     [pin for pin, way in pins.items() if way == "output"])
    if not found:
        raise TogetherError(f"{library}: holds no cell")
    return found


def netlist(cells, top="every_cell"):
    """One instance of each cell, every input from a port of its own and every output to one."""
    ports, lines = [], []
    for index, (cell, (inputs, outputs)) in enumerate(cells.items()):
        connections = []
        for pin in inputs + outputs:
            port = f"u{index}_{pin.lower()}"
            ports.append((port, "input" if pin in inputs else "output"))
            connections.append(f".{pin}({port})")
        lines.append(f"  {cell} u{index} ({', '.join(connections)});")
    head = [f"module {top} ({', '.join(port for port, _ in ports)});"]
    head += [f"  {way} {port};" for port, way in ports]
    return "\n".join(head + lines + ["endmodule", ""])


def load_together(libraries, folder):
    """Runs OpenSTA on {corner: library}. Any warning or error fails, quoted."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    first = next(iter(libraries.values()))
    design = folder / "every_cell.v"
    design.write_text(netlist(cell_pins(first)))
    setup = folder / "setup.tcl"
    pairs = " ".join(f"{corner} {{{Path(library).resolve()}}}" for corner, library in libraries.items())
    setup.write_text(f"set libraries [dict create {pairs}]\nset netlist {{{design.resolve()}}}\nset top every_cell\n")
    try:
        done = subprocess.run([STA, "-no_init", "-no_splash", "-exit", str(SCRIPT)], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT,
                              env=os.environ | {SETUP_VARIABLE: str(setup.resolve())})
    except FileNotFoundError:
        raise TogetherError(f"OpenSTA ({STA}) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise TogetherError(f"OpenSTA did not finish within {TIMEOUT} s") from None
    (folder / "sta.log").write_text(done.stdout)
    said = [line.strip() for line in done.stdout.splitlines() if "Warning" in line or "Error" in line]
    if said:
        raise TogetherError(f"OpenSTA says, with {', '.join(libraries)} loaded together: " + " | ".join(said[:5])
                            + (f" (and {len(said) - 5} more)" if len(said) > 5 else ""))
    if done.returncode != 0:
        raise TogetherError(f"OpenSTA exited with status {done.returncode}: {done.stdout.strip()[-400:]}")
    timed = [line.split()[-1] for line in done.stdout.splitlines() if line.startswith("isochron corner ")]
    if timed != list(libraries) or "isochron end" not in done.stdout:
        raise TogetherError(f"OpenSTA stopped before it timed every corner (timed: {', '.join(timed) or 'none'})")
    return done.stdout
