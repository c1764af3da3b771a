"""Loop-gain measurements: Tian's two-injection probe and the phase margin of a loop gain.

Tian probe (Tian et al., "Striving for small-signal stability", IEEE Circuits and Devices
Magazine, 2001), written here in Middlebrook's double-injection form. The loop is broken at one
node by a series 0-V voltage source from side a (the driver, e.g. an OTA output) to side b (the
network that returns the signal, e.g. a feedback network), plus a shunt current source into b.

  run 1, voltage injection (v_b - v_a = 1, no current):  T_v = -v_a / v_b
  run 2, current injection (1 into b, probe at 0 V):      T_i = i_a / i_b
         i_a: current from the node into side a (through the probe), i_b = 1 - i_a into side b
  loop gain (return ratio, positive real at DC for negative feedback):
         T = (T_v T_i - 1) / (T_v + T_i + 2)

For a unilateral Norton driver (g_m, output conductance G_a) into a load G_b this gives
g_m beta / (G_a + G_b), the return ratio of the controlled source, which tests/test_loopgain.py
checks on a bilateral network too.
"""
import numpy as np

from . import MeasureError


def _arr(x, name, complex_ok=True):
    a = np.asarray(x, dtype=complex if complex_ok else float)
    if a.ndim != 1 or a.size < 2:
        raise MeasureError("%s: need a 1-D array of at least 2 points" % name)
    if not np.all(np.isfinite(a)):
        raise MeasureError("%s: holds NaN or inf" % name)
    return a


def tian_loop_gain(v_a, v_b, i_a, i_b):
    """Loop gain T from the two Tian runs (see module text). All complex arrays of equal length."""
    v_a, v_b, i_a, i_b = (_arr(x, n) for x, n in ((v_a, "v_a"), (v_b, "v_b"), (i_a, "i_a"), (i_b, "i_b")))
    if not (v_a.size == v_b.size == i_a.size == i_b.size):
        raise MeasureError("Tian runs differ in length")
    if np.any(v_b == 0) or np.any(i_b == 0):
        raise MeasureError("Tian runs: zero at the injection side, probe not in the loop")
    t_v = -v_a / v_b
    t_i = i_a / i_b
    den = t_v + t_i + 2
    if np.any(den == 0):
        raise MeasureError("Tian combination undefined")
    return (t_v * t_i - 1) / den


def phase_margin(freq, t):
    """(pm_deg, ugf_hz) of loop gain t(freq): first fall of |t| through 1, log-log interpolated.
    The phase is unwrapped from the lowest frequency, taken there in (-180, 180]; pm = 180 + phase.
    Raises MeasureError when |t| never falls through 1, when its phase at the lowest frequency is more
    than 90 degrees from 0 (positive feedback, or a sign swapped in the probe), or the input is malformed."""
    f = _arr(freq, "freq", complex_ok=False)
    t = _arr(t, "t")
    if f.size != t.size:
        raise MeasureError("freq and t differ in length")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("freq must be positive and increasing")
    mag = np.abs(t)
    if np.any(mag == 0):
        raise MeasureError("|t| is zero somewhere")
    ph = np.unwrap(np.angle(t))
    ph -= 2 * np.pi * np.round((ph[0] - 1e-12) / (2 * np.pi))   # first point in (-pi, pi]
    if abs(ph[0]) > np.pi / 2:
        raise MeasureError("loop gain is not positive at the lowest frequency: positive feedback or a swapped sign")
    if mag[0] <= 1:
        raise MeasureError("|t| <= 1 at the lowest frequency: no crossing to measure")
    idx = np.nonzero((mag[:-1] > 1) & (mag[1:] <= 1))[0]
    if idx.size == 0:
        raise MeasureError("|t| never falls through 0 dB in the sweep")
    k = idx[0]
    lf0, lf1 = np.log10(f[k]), np.log10(f[k + 1])
    lm0, lm1 = np.log10(mag[k]), np.log10(mag[k + 1])
    x = lm0 / (lm0 - lm1)
    ugf = 10 ** (lf0 + x * (lf1 - lf0))
    phase = ph[k] + x * (ph[k + 1] - ph[k])
    return 180.0 + np.degrees(phase), ugf


def gain_at(freq, h, f0):
    """|h| in dB at f0 (log-log interpolation); f0 must lie inside the sweep."""
    f = _arr(freq, "freq", complex_ok=False)
    h = _arr(h, "h")
    if f.size != h.size or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise MeasureError("bad sweep")
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError("f0 outside the sweep")
    m = np.abs(h)
    if np.any(m == 0):
        raise MeasureError("|h| is zero somewhere")
    return 20 * np.interp(np.log10(f0), np.log10(f), np.log10(m))


def band_edges(freq, h):
    """(peak_db, f_low, f_high): the peak of |h| and the -3 dB points each side of it.
    Raises MeasureError when either edge lies outside the sweep."""
    f = _arr(freq, "freq", complex_ok=False)
    h = _arr(h, "h")
    if f.size != h.size or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise MeasureError("bad sweep")
    db = 20 * np.log10(np.abs(h))
    k = int(np.argmax(db))
    lim = db[k] - 3.0103

    def cross(i0, step):
        i = i0
        while 0 <= i + step < db.size:
            j = i + step
            if db[j] <= lim:
                x = (db[i] - lim) / (db[i] - db[j])
                return 10 ** (np.log10(f[i]) + x * (np.log10(f[j]) - np.log10(f[i])))
            i = j
        raise MeasureError("-3 dB point outside the sweep")
    return db[k], cross(k, -1), cross(k, +1)


def worst(*values):
    """The smallest of the margins given (the worst case), refusing NaN."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("no finite values")
    return float(v.min())
