"""epric: reference timing data for the IHP SG13G2 open kit, from our own ngspice runs."""
__version__ = "0.1.0"


class EpricError(Exception):
    """A user-facing error: one clear message naming the cell, file, arc or point."""
