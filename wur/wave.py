"""Waveform measurements: threshold crossings, line-fit frequency, settling, chips and the shift."""
from __future__ import annotations

from typing import Sequence

import numpy as np

from . import MeasureError


def _check(t: np.ndarray, v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError(f"time and value vectors don't match ({t.shape} against {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def crossings(t, v, level: float, rising: bool = True) -> np.ndarray:
    """Times where v crosses level upward (rising) or downward, linearly interpolated."""
    t, v = _check(t, v)
    above = v >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    frac = (level - v0) / (v1 - v0)
    return t[idx] + frac * (t[idx + 1] - t[idx])


def line_fit_frequency(edges, t0: float, t1: float, min_edges: int = 5) -> float:
    """Frequency from a least-squares line through edge time against edge index in [t0, t1].

    `edges` are the times of one kind of edge (say, rising) of one signal, so consecutive edges are one
    period apart; the slope of time against index is the period. Unlike counting whole edges in a
    window, this resolves a fraction of a period (design review R3).
    """
    e = np.asarray(edges, dtype=float)
    if t1 <= t0:
        raise MeasureError(f"empty window {t0}..{t1}")
    sel = e[(e >= t0) & (e <= t1)]
    if sel.size < min_edges:
        raise MeasureError(f"only {sel.size} edges in {t0:.3e}..{t1:.3e} s; need {min_edges}")
    k = np.arange(sel.size, dtype=float)
    period, _ = np.polyfit(k, sel, 1)
    if period <= 0:
        raise MeasureError("edge times do not increase")
    return 1.0 / period


def error_pct(value: float, reference: float) -> float:
    """Magnitude of (value - reference) / reference in percent."""
    if reference == 0 or not np.isfinite(reference) or not np.isfinite(value):
        raise MeasureError(f"no relative error of {value} against {reference}")
    return abs(value - reference) / abs(reference) * 100.0


def settle_time(t, y, t_start: float, final_from: float, tol_rel: float = 0.01) -> float:
    """Time after t_start at which y last leaves +-tol_rel of its final value.

    The final value is the mean of y from final_from to the end. Returns 0 if y is in the band from
    t_start on. Raises if the final value is zero or the band is never entered.
    """
    t, y = _check(t, y)
    if not t[0] <= t_start < final_from < t[-1]:
        raise MeasureError(f"windows {t_start}, {final_from} don't fit the run {t[0]}..{t[-1]}")
    tail = t >= final_from
    final = float(np.mean(y[tail]))
    if final == 0:
        raise MeasureError("final value is zero")
    after = t >= t_start
    tt, yy = t[after], y[after]
    out = np.abs(yy / final - 1.0) > tol_rel
    if out[-1]:
        raise MeasureError("the value is still outside the band at the end of the run")
    if not np.any(out):
        return 0.0
    last = np.nonzero(out)[0][-1]
    # interpolate the exit from the band between samples last and last+1
    y0, y1 = yy[last], yy[last + 1]
    edge = final * (1 + tol_rel) if y0 > final else final * (1 - tol_rel)
    frac = 0.0 if y1 == y0 else (edge - y0) / (y1 - y0)
    frac = min(max(frac, 0.0), 1.0)
    return float(tt[last] + frac * (tt[last + 1] - tt[last]) - t_start)


def decode_chips(t, chip, stb, level: float, t_from: float = 0.0) -> list[int]:
    """Chip decisions: CHIP read at the middle of each CHIP_STB pulse that starts after t_from."""
    t, chip = _check(t, chip)
    _, stb = _check(t, stb)
    rise = crossings(t, stb, level, rising=True)
    fall = crossings(t, stb, level, rising=False)
    bits = []
    for r in rise:
        if r < t_from:
            continue
        later = fall[fall > r]
        if later.size == 0:
            raise MeasureError(f"CHIP_STB rises at {r:.4e} s and never falls")
        mid = 0.5 * (r + later[0])
        bits.append(int(np.interp(mid, t, chip) > level))
    return bits


def chips_ok(decided: Sequence[int], expected: Sequence[int]) -> int:
    """How many of the expected chips were decided correctly, in order.

    A missing decision counts as wrong, and each decision beyond the expected count takes one away, so
    a receiver that strobes spurious chips can't score by strobing everything.
    """
    if not expected:
        raise MeasureError("no expected chips")
    good = sum(1 for d, e in zip(decided, expected) if int(d) == int(e))
    surplus = max(0, len(decided) - len(expected))
    return max(0, good - surplus)


def chip_frequencies(edges, chip_starts: Sequence[float], chip_len: float,
                     skip: float, keep: float) -> np.ndarray:
    """Line-fit frequency of each chip over [start + skip, start + skip + keep]."""
    if skip < 0 or keep <= 0 or skip + keep > chip_len:
        raise MeasureError(f"window {skip}+{keep} does not fit a chip of {chip_len}")
    return np.array([line_fit_frequency(edges, s + skip, s + skip + keep) for s in chip_starts])


def shift_pct(freqs: Sequence[float], carrier_on: Sequence[bool]) -> float:
    """Magnitude of the mean frequency change of carrier-on chips against carrier-off chips, in %."""
    f = np.asarray(freqs, dtype=float)
    on = np.asarray(carrier_on, dtype=bool)
    if f.shape != on.shape or not on.any() or on.all():
        raise MeasureError("need carrier-on and carrier-off chips of known frequency")
    f_on, f_off = f[on].mean(), f[~on].mean()
    return error_pct(f_on, f_off)


def mean_between(t, y, t0: float, t1: float) -> float:
    """Time average of y over [t0, t1] (trapezoidal, samples unevenly spaced)."""
    t, y = _check(t, y)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0}..{t1} is outside the run {t[0]}..{t[-1]}")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    vals = np.interp(grid, t, y)
    return float(np.trapezoid(vals, grid) / (t1 - t0))


def single_crossing(t, v, level: float, rising: bool, t_from: float, t_to: float) -> float:
    """Time of the one crossing of level (upward if rising, else downward) in [t_from, t_to].

    Raises if there is none, or more than one (a glitch or a second event would make the time
    ambiguous), or if the window does not lie inside the run.
    """
    t, v = _check(t, v)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError(f"window {t_from}..{t_to} is outside the run {t[0]}..{t[-1]}")
    c = crossings(t, v, level, rising=rising)
    c = c[(c >= t_from) & (c <= t_to)]
    kind = "rising" if rising else "falling"
    if c.size != 1:
        raise MeasureError(f"{c.size} {kind} crossings of {level} in {t_from:.4e}..{t_to:.4e} s; need exactly one")
    return float(c[0])


def drift_pct(edges, t0: float, t1: float, min_edges: int = 5) -> float:
    """Signed change of the line-fit frequency from the first half of [t0, t1] to the second half,
    in percent of the frequency over the whole window: near zero for a settled oscillator."""
    mid = 0.5 * (t0 + t1)
    f_all = line_fit_frequency(edges, t0, t1, min_edges)
    f_a = line_fit_frequency(edges, t0, mid, min_edges)
    f_b = line_fit_frequency(edges, mid, t1, min_edges)
    return (f_b - f_a) / f_all * 100.0


def levels_around(t, y, t_event: float, before: tuple[float, float], after: tuple[float, float]) -> tuple[float, float]:
    """Mean of y over a window before an event and over one after it, each given as (start, end)
    relative to t_event: (level before, level after). Raises if a window is not on its side."""
    if not before[0] < before[1] <= 0 <= after[0] < after[1]:
        raise MeasureError(f"windows {before} and {after} are not before and after the event")
    return (mean_between(t, y, t_event + before[0], t_event + before[1]),
            mean_between(t, y, t_event + after[0], t_event + after[1]))


def settled_error(err_pct: float, spread_mv: float, spread_max_mv: float) -> tuple[str, float]:
    """Name under which a frequency error against a settled reference is reported: 'osc_error_pct'
    where that reference's DC point is reproducible (its VCTRL spread between two solver tolerances
    is at most spread_max_mv), else 'undecided_error_pct'. Returns (name, err_pct)."""
    for name, v in (("error", err_pct), ("spread", spread_mv), ("spread limit", spread_max_mv)):
        if not np.isfinite(v) or v < 0:
            raise MeasureError(f"{name} {v} is not a finite, non-negative number")
    return ("osc_error_pct" if spread_mv <= spread_max_mv else "undecided_error_pct", err_pct)
