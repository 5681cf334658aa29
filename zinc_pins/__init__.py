"""zinc-pins: pin capacitance and NLDM timing of interface cells from ngspice."""

from .api import Session, open

__version__ = "0.1.0"
