"""Errors raised by the Vintor bench library."""


class SimError(RuntimeError):
    """A simulation failed, or its output is missing, garbled or not finite."""
