"""zinc-pins: pin capacitance and NLDM timing of interface cells from ngspice."""

__version__ = "0.1.0"
