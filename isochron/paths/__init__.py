"""Whole paths through a written library, timed in OpenSTA and in ngspice."""

from .gate import PATH_DELAY_BOUND, PathFigure, compare, figures, judge, summary, time_paths
from .netlist import PathError, build_paths, library_arcs
from .simulate import spice_timing
from .sta import sta_timing
