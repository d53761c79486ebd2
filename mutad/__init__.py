"""MUTAD: timing models of sg13g2 standard cells from ngspice."""


class MutadError(RuntimeError):
    """Every failure that the flow reports as a clear message rather than a traceback."""
