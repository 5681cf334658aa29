"""zinc-pins: pin capacitance and NLDM timing of interface cells from ngspice."""

__version__ = "0.1.0"


def __getattr__(name):
    # loaded on first use, so that importing a check does not import the device tables
    if name in ("Session", "open"):
        from . import api
        return getattr(api, name)
    raise AttributeError(f"module 'zinc_pins' has no attribute {name!r}")
