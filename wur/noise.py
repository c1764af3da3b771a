"""Noise as a Manchester bit sees it, and the detector's step, from ngspice output.

A bit compares its two 10-us chips (Amble-wake architecture, "Detection logic"), so the noise that
decides it is the difference of two adjacent chip averages. For a chip window of length T, the average
over one window has |H(f)|^2 = sinc^2(f T); the difference of two adjacent windows over sqrt(2), which
puts white noise at the same rms as one window, has

    |H_pair(f)|^2 = 2 sin^2(pi f T) sinc^2(f T)        (sinc(x) = sin(pi x) / (pi x)),

which falls as f^2 below 1 / T and so takes flicker noise out. Both have a noise bandwidth of 1 / (2 T)
(50 kHz at T = 10 us). The figures here integrate a one-sided density S(f) in V^2/Hz against such a
weight:   sigma^2 = integral S(f) |H(f)|^2 df.

The densities that ngspice gives at a few points a decade are interpolated linearly in log-log (they
are smooth); the weights, which ripple with period 1 / T, are evaluated exactly on a fine grid.
"""
from __future__ import annotations

import math
import re

import numpy as np

from . import MeasureError

MIN_STEP_V = 1e-9       # a step under 1 nV is no step (the -60 dBm step is about 100 uV)
CHIP_S = 10e-6          # chip length T (Amble-wake architecture, "Signal chain": 100 kchip/s)


def _freq(f) -> np.ndarray:
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size == 0 or not np.all(np.isfinite(f)) or np.any(f < 0):
        raise MeasureError("frequencies must be a non-empty list of finite values >= 0")
    return f


def chip_weight(f, t=CHIP_S) -> np.ndarray:
    """|H|^2 of one chip's average: sinc^2(f T)."""
    return np.sinc(_freq(f) * t) ** 2


def pair_weight(f, t=CHIP_S) -> np.ndarray:
    """|H|^2 of two adjacent chips' difference over sqrt(2): 2 sin^2(pi f T) sinc^2(f T)."""
    f = _freq(f)
    return 2.0 * np.sin(math.pi * f * t) ** 2 * np.sinc(f * t) ** 2


def highpass_weight(f, f_hp: float) -> np.ndarray:
    """|H|^2 of a first-order high-pass at f_hp."""
    if not (f_hp > 0 and math.isfinite(f_hp)):
        raise MeasureError(f"high-pass corner {f_hp!r} is not a positive frequency")
    f = _freq(f)
    return f * f / (f * f + f_hp * f_hp)


def _trapezoid(y: np.ndarray, x: np.ndarray) -> float:
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def _fine_grid(f_lo: float, f_hi: float, t: float) -> np.ndarray:
    """A grid that resolves the windows' ripple (period 1 / T) everywhere: log-spaced below 1 / T,
    at most T / 200 apart above."""
    knee = min(max(f_lo, 1.0 / t), f_hi)
    parts = [np.geomspace(f_lo, knee, 4000)] if knee > f_lo else []
    if f_hi > knee:
        n = int(min(2e6, max(2000, (f_hi - knee) * t * 200)))
        parts.append(np.linspace(knee, f_hi, n))
    return np.unique(np.concatenate(parts))


def density_on(f_grid: np.ndarray, f: np.ndarray, psd: np.ndarray) -> np.ndarray:
    """psd (V^2/Hz, at the points f) on f_grid, interpolated linearly in log-log."""
    lf, lp = np.log(f), np.log(np.maximum(psd, 1e-300))
    return np.exp(np.interp(np.log(f_grid), lf, lp))


def windowed_rms(f, psd, weight, t=CHIP_S) -> float:
    """sqrt of the integral of psd (V^2/Hz, one-sided, at the points f) times weight(f) over the band
    of f. weight is a function of frequency (chip_weight, pair_weight or a product). Raises on
    unsorted, repeated, non-positive or too few frequencies and on a negative or non-finite density."""
    f = _freq(f)
    psd = np.asarray(psd, dtype=float)
    if f.size < 2 or psd.shape != f.shape:
        raise MeasureError(f"need at least two frequencies with one density each ({f.size}, {psd.shape})")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise MeasureError("a noise density is negative or not finite")
    g = _fine_grid(f[0], f[-1], t)
    y = density_on(g, f, psd) * weight(g)
    return float(math.sqrt(_trapezoid(y, g)))


# ---- ngspice's noise output ----------------------------------------------------------------------

def read_noise_raw(path: str) -> tuple[np.ndarray, list[tuple[str, np.ndarray]]]:
    """The last plot of an ngspice raw file as (frequency, [(name, values), ...]) in file order.

    Unlike wur.raw.read_raw, names may hold spaces (the kit's resistor model names its noise sources
    'body thermal noise') and may repeat (its MOS model has two sources named 'flicker'): each
    variable is kept. Real plots only (noise densities)."""
    try:
        data = open(path, "rb").read()
    except OSError as e:
        raise MeasureError(f"raw file {path!r} can't be read: {e}") from e
    pos, last = 0, None
    while pos < len(data):
        header, names = {}, []
        while True:
            end = data.find(b"\n", pos)
            if end < 0:
                raise MeasureError(f"raw file {path!r} ends inside a header")
            line = data[pos:end].decode("latin-1").rstrip("\r")
            pos = end + 1
            key, _, rest = line.partition(":")
            key = key.strip().lower()
            if key == "variables":
                nvar = int(header.get("no. variables", "0") or 0)
                for _ in range(nvar):
                    end = data.find(b"\n", pos)
                    if end < 0:
                        raise MeasureError(f"raw file {path!r} ends inside its variable list")
                    fields = data[pos:end].decode("latin-1").strip("\r\n").split("\t")
                    fields = [x for x in fields if x != ""]
                    pos = end + 1
                    if len(fields) < 3:
                        raise MeasureError(f"raw file {path!r}: bad variable line {fields}")
                    names.append(fields[1].strip().lower())
                continue
            if key in ("binary", "values"):
                break
            if line.strip():
                header[key] = rest.strip()
        if key != "binary":
            raise MeasureError(f"raw file {path!r}: only binary raw files are read here")
        if "complex" in header.get("flags", "real").lower():
            raise MeasureError(f"raw file {path!r}: a complex plot, not noise densities")
        try:
            npts = int(header["no. points"])
        except (KeyError, ValueError) as e:
            raise MeasureError(f"raw file {path!r}: no point count") from e
        n = npts * len(names)
        if not names or npts < 1 or len(data) - pos < 8 * n:
            raise MeasureError(f"raw file {path!r}: empty or cut short")
        arr = np.frombuffer(data, dtype="<f8", count=n, offset=pos).reshape(npts, len(names))
        pos += 8 * n
        last = (names, arr.copy())
    if last is None:
        raise MeasureError(f"raw file {path!r} holds no plot")
    names, arr = last
    if names[0] != "frequency":
        raise MeasureError(f"raw file {path!r}: its scale is {names[0]!r}, not frequency")
    if not np.all(np.isfinite(arr)):
        raise MeasureError(f"raw file {path!r}: non-finite values")
    return arr[:, 0], [(nm, arr[:, i]) for i, nm in enumerate(names) if i > 0]


def device_psd(vectors: list[tuple[str, np.ndarray]], prefix: str = "onoise_",
               tol: float = 0.02) -> tuple[dict[str, np.ndarray], np.ndarray]:
    """Per-device output noise (V^2/Hz) from ngspice's noise1 plot written with points per summary.

    ngspice writes, for each device, a vector named by the device and one per noise source named by
    the device, '_' and the source. With the kit's OSDI models the device's own vector does not hold
    that device's total (it holds another device's source), so it is dropped and the sources (in
    V/rtHz) are summed in power. A device is the longest such name that prefixes a source's name.
    Returns ({device: psd}, total psd) and raises unless the devices add up to the plot's
    {prefix}spectrum within tol at every frequency."""
    total = [v for n, v in vectors if n == prefix + "spectrum"]
    if len(total) != 1:
        raise MeasureError(f"no single {prefix}spectrum in the noise plot")
    tot = np.asarray(total[0], dtype=float) ** 2
    names = [n for n, _ in vectors if n.startswith(prefix) and n != prefix + "spectrum"]
    if not names:
        raise MeasureError(f"the noise plot holds no per-device {prefix} vectors (points per summary?)")
    nameset = set(names)
    heads = {n for n in nameset if any(m != n and m.startswith(n + "_") for m in nameset)}
    out: dict[str, np.ndarray] = {}
    for n, v in vectors:
        if not n.startswith(prefix) or n == prefix + "spectrum" or n in heads:
            continue
        owners = [h for h in heads if n.startswith(h + "_")]
        if not owners:
            raise MeasureError(f"noise source {n!r} belongs to no device vector")
        dev = max(owners, key=len)[len(prefix):]
        out[dev] = out.get(dev, 0.0) + np.asarray(v, dtype=float) ** 2
    s = sum(out.values())
    if np.any(np.abs(s - tot) > tol * tot):
        worst = float(np.max(np.abs(s - tot) / np.maximum(tot, 1e-300)))
        raise MeasureError(f"the devices' noise does not add up to {prefix}spectrum (off by {worst:.1%})")
    return out, tot


def instance_path(device: str) -> str:
    """The netlist instance path of a device in ngspice's noise names, lower case, e.g.
    'n.xafe.xdet.x17.nsg13_lv_nmos' -> 'xafe.xdet.x17' (the kit's subcircuit-wrapped OSDI device),
    'r.xafe.xbias.rb' -> 'xafe.xbias.rb', 'rsrc' -> 'rsrc'."""
    parts = device.lower().split(".")
    if len(parts) >= 3 and len(parts[0]) == 1:
        return ".".join(parts[1:-1])
    if len(parts) == 2 and len(parts[0]) == 1:
        return parts[1]
    return device.lower()


# ---- the detector's step from a waveform ---------------------------------------------------------

def mean_in(t: np.ndarray, v: np.ndarray, lo: float, hi: float) -> float:
    """Time average of v over [lo, hi] (trapezoidal on the simulator's own points)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (math.isfinite(lo) and math.isfinite(hi) and hi > lo):
        raise MeasureError(f"window ({lo!r}, {hi!r}) is not a rising pair of times")
    if t.size < 2 or t.shape != v.shape or np.any(np.diff(t) < 0):
        raise MeasureError("waveform: times must rise and match the values")
    if lo < t[0] or hi > t[-1]:
        raise MeasureError(f"window {lo:g} to {hi:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    g = np.union1d(t[(t > lo) & (t < hi)], [lo, hi])
    y = np.interp(g, t, v)
    return float(_trapezoid(y, g) / (hi - lo))


def settled_step(t, v, off: tuple[float, float], on: tuple[float, float], settle_frac: float = 0.03):
    """The step of v between the window off (carrier off) and the window on (carrier on, settled):
    mean over on minus mean over off. The on window is checked for settling: the means of its two
    halves must agree within settle_frac of the step. Returns (step, drift in the on window).
    Raises on windows out of order or overlapping, or a step that has not settled."""
    if len(off) != 2 or len(on) != 2:
        raise MeasureError("windows must be (start, stop) pairs")
    if not off[1] <= on[0]:
        raise MeasureError(f"the off window {off} must end before the on window {on} starts")
    v_off = mean_in(t, v, *off)
    v_on = mean_in(t, v, *on)
    mid = 0.5 * (on[0] + on[1])
    drift = mean_in(t, v, mid, on[1]) - mean_in(t, v, on[0], mid)
    step = v_on - v_off
    if abs(step) < MIN_STEP_V:
        raise MeasureError(f"no step: {step:.3g} V between the windows")
    if abs(drift) > settle_frac * abs(step):
        raise MeasureError(f"the step ({step:.4g}) has not settled: its on window drifts by {drift:.4g}")
    return step, drift


_GROUP_RE = re.compile(r"^[a-z_][a-z0-9_]*$")


def group_sigmas(f, psd_by_group: dict[str, np.ndarray], weight, gain: float, t=CHIP_S) -> dict[str, float]:
    """sigma of each group's output density referred to the input by gain (a positive number)."""
    if not (gain > 0 and math.isfinite(gain)):
        raise MeasureError(f"gain {gain!r} is not a positive number")
    out = {}
    for name, psd in psd_by_group.items():
        if not _GROUP_RE.match(name):
            raise MeasureError(f"group name {name!r}")
        out[name] = windowed_rms(f, psd, weight, t) / gain
    return out
