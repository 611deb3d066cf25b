"""Characterisation of IHP SG13G2 cells and wires from our own ngspice runs."""

__version__ = "0.1.0"
