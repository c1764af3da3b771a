"""Tests of wur/loopgain.py: loops with a known answer, a bilateral network for the Tian probe,
a loop that never crosses 0 dB and garbled input."""
import numpy as np
import pytest

from wur import MeasureError
from wur.loopgain import band_edges, gain_at, phase_margin, tian_loop_gain, worst

F = np.logspace(0, 9, 901)


def test_single_pole():
    a0, p = 1000.0, 1e3
    t = a0 / (1 + 1j * F / p)
    pm, ugf = phase_margin(F, t)
    fu = p * np.sqrt(a0 ** 2 - 1)
    assert ugf == pytest.approx(fu, rel=2e-3)
    assert pm == pytest.approx(180 - np.degrees(np.arctan(fu / p)), abs=0.05)


def test_two_pole_known_margin():
    a0, p1, p2 = 1000.0, 1e3, 1e6
    t = a0 / ((1 + 1j * F / p1) * (1 + 1j * F / p2))
    # |t| = 1 solved by bisection on the analytic magnitude
    lo, hi = 1e3, 1e8
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        m = a0 / np.sqrt((1 + (mid / p1) ** 2) * (1 + (mid / p2) ** 2))
        lo, hi = (mid, hi) if m > 1 else (lo, mid)
    fu = lo
    want = 180 - np.degrees(np.arctan(fu / p1) + np.arctan(fu / p2))
    pm, ugf = phase_margin(F, t)
    assert 50 < want < 54                      # the case is a ~52 degree loop
    assert pm == pytest.approx(want, abs=0.3)
    assert ugf == pytest.approx(fu, rel=5e-3)
    # a second pole off by a factor of 2 moves the margin by far more than the tolerance
    t2 = a0 / ((1 + 1j * F / p1) * (1 + 1j * F / (2 * p2)))
    assert abs(phase_margin(F, t2)[0] - want) > 10


def test_swapped_sign_is_seen():
    t = 1000.0 / ((1 + 1j * F / 1e3) * (1 + 1j * F / 1e6))
    assert phase_margin(F, t)[0] == pytest.approx(52, abs=1)
    with pytest.raises(MeasureError):          # -t: positive feedback at DC, refused
        phase_margin(F, -t)


def _bilateral(f, gm=2e-4, ga=1e-6, ca=100e-15, cb=20e-15, gf=1e-9, cf=50e-15, gx=1e-8, cx=1e-12):
    """Inverting g_m driver (output a), probe a->b, bilateral feedback Y_f from b to x, Y_x at x.
    Returns the two Tian runs and the true return ratio of the g_m source."""
    s = 2j * np.pi * f
    ya, yb, yf, yx = ga + s * ca, s * cb, gf + s * cf, gx + s * cx
    va, vb, ia, ib, tt = [], [], [], [], []
    for k in range(f.size):
        # unknowns v_a, v_b, v_x, i_p (probe current from b to a)
        m = np.array([[ya[k], 0, gm, -1],
                      [0, yb[k] + yf[k], -yf[k], 1],
                      [0, -yf[k], yx[k] + yf[k], 0],
                      [-1, 1, 0, 0]], dtype=complex)
        x1 = np.linalg.solve(m, np.array([0, 0, 0, 1], dtype=complex))      # voltage injection
        x2 = np.linalg.solve(m, np.array([0, 1, 0, 0], dtype=complex))      # current injection
        va.append(x1[0]); vb.append(x1[1]); ia.append(x2[3]); ib.append(1 - x2[3])
        # true return ratio: g_m source replaced by a unit current out of the joined node n
        m0 = np.array([[ya[k] + yb[k] + yf[k], -yf[k]], [-yf[k], yx[k] + yf[k]]], dtype=complex)
        vn, vx = np.linalg.solve(m0, np.array([-1, 0], dtype=complex))
        tt.append(-gm * vx)
    return [np.array(v) for v in (va, vb, ia, ib, tt)]


def test_tian_matches_return_ratio_of_bilateral_loop():
    f = np.logspace(0, 10, 301)
    va, vb, ia, ib, tt = _bilateral(f)
    t = tian_loop_gain(va, vb, ia, ib)
    assert np.allclose(t, tt, rtol=1e-6, atol=0)
    # the voltage-injection ratio alone is wrong here (finite output conductance, loaded b side)
    assert not np.allclose(-va / vb, tt, rtol=0.05)
    pm, ugf = phase_margin(f, t)
    pm_true, ugf_true = phase_margin(f, tt)
    assert pm == pytest.approx(pm_true, abs=1e-3)


def test_never_crosses_raises():
    with pytest.raises(MeasureError):
        phase_margin(F, 0.5 / (1 + 1j * F / 1e3))           # below 0 dB everywhere
    with pytest.raises(MeasureError):
        phase_margin(F, 1e6 / (1 + 1j * F / 1e6))           # above 0 dB over the whole sweep


def test_garbled_input_raises():
    t = 1000.0 / (1 + 1j * F / 1e3)
    bad = t.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        phase_margin(F, bad)
    with pytest.raises(MeasureError):
        phase_margin(F[:-1], t)
    with pytest.raises(MeasureError):
        phase_margin(F[::-1], t)
    with pytest.raises(MeasureError):
        phase_margin([], [])
    with pytest.raises(MeasureError):
        tian_loop_gain([1, 2], [1, 2], [1, 2], [1])
    with pytest.raises(MeasureError):
        tian_loop_gain([1, 2], [0, 2], [1, 2], [1, 1])


def test_band_edges_and_gain():
    f = np.logspace(0, 8, 801)
    s = 1j * f
    h = -20 * (s / 10) / (1 + s / 10) / (1 + s / 1e6)          # band-pass, 26 dB, 10 Hz .. 1 MHz
    peak, flo, fhi = band_edges(f, h)
    assert peak == pytest.approx(20 * np.log10(20), abs=0.01)
    assert flo == pytest.approx(10, rel=0.01)
    assert fhi == pytest.approx(1e6, rel=0.01)
    assert gain_at(f, h, 1e3) == pytest.approx(20 * np.log10(20), abs=0.01)
    with pytest.raises(MeasureError):
        band_edges(f[100:], h[100:] * 0 + 1)                    # flat: no edge in the sweep


def test_worst_in_both_orders():
    assert worst(62.0, 57.5) == 57.5
    assert worst(57.5, 62.0) == 57.5
    with pytest.raises(MeasureError):
        worst(60.0, float("nan"))
