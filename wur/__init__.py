"""Amble-wake measurements: read ngspice output and turn waveforms into the specification's figures.

Each function raises MeasureError when its input is missing, garbled or does not allow the figure to
be computed; a bench that can't measure must fail, never report a zero.
"""


class MeasureError(Exception):
    """A figure could not be measured from the given data."""
