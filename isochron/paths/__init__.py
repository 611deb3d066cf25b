"""Whole paths through a written library, timed in OpenSTA and in ngspice."""

from .gate import PATH_DELAY_BOUND, PathFigure, compare, figures, judge, summary, time_paths
from .library import PathError, library_arcs
from .netlist import build_paths
from .simulate import spice_timing
from .sta import sta_timing
