"""bisdat: low-voltage characterisation of sky130 cells."""

__version__ = "0.1.0"
