"""Step measurements: the oscillator's frequency and a node's level before and after an input step.

The amplifier-plus-oscillator step bench (benches/step.py, design review R1) steps the amplifier's
input by a known amount between two windows and reads the ring's frequency (line fit of edge times,
wur.wave.line_fit_frequency) and the mean of a node in each. Signs are kept: a positive shift means the
frequency rose for a rising input.
"""
from __future__ import annotations

import numpy as np

from . import MeasureError
from .wave import line_fit_frequency, mean_between


def _windows(before: tuple[float, float], after: tuple[float, float]) -> None:
    """Both windows non-empty and finite, the 'before' one ending no later than the 'after' one starts."""
    vals = list(before) + list(after)
    if len(before) != 2 or len(after) != 2 or not all(np.isfinite(v) for v in vals):
        raise MeasureError(f"windows {before} and {after} are not two finite (start, end) pairs")
    if not (before[0] < before[1] <= after[0] < after[1]):
        raise MeasureError(f"window {before} does not end before window {after} starts")


def step_shift(edges, before: tuple[float, float], after: tuple[float, float],
               step: float) -> tuple[float, float, float]:
    """(f_before, f_after, shift) where shift = (f_after - f_before) / f_before in percent per unit of
    step (pass the step in mV for %/mV). Signed: positive when the frequency moved the way the step did
    (a rise for a positive step). Each frequency is a line fit of the edges in its window."""
    _windows(before, after)
    if not np.isfinite(step) or step == 0:
        raise MeasureError(f"step {step} is not a finite, non-zero number")
    f_b = line_fit_frequency(edges, *before)
    f_a = line_fit_frequency(edges, *after)
    return f_b, f_a, (f_a - f_b) / f_b * 100.0 / step


def level_step(t, y, before: tuple[float, float], after: tuple[float, float]) -> float:
    """Mean of y over the 'after' window minus its mean over the 'before' window (signed)."""
    _windows(before, after)
    return mean_between(t, y, *after) - mean_between(t, y, *before)


def half_drift(t, y, t0: float, t1: float) -> float:
    """Mean of y over the second half of [t0, t1] minus its mean over the first half: near zero for a
    settled node, the size of the remaining motion otherwise."""
    mid = 0.5 * (t0 + t1)
    return level_step(t, y, (t0, mid), (mid, t1))
