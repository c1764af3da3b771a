"""Measurements of the whole-receiver benches on signals with known answers."""
import numpy as np
import pytest

from wur import MeasureError
from wur.wave import (chip_frequencies, chips_ok, crossings, decode_chips, drift_pct, error_pct,
                      levels_around, line_fit_frequency, mean_between, settle_time, shift_pct,
                      single_crossing, settled_error)


def square(f, t, phase=0.0, vdd=1.2):
    return np.where(np.sin(2 * np.pi * f * t + phase) >= 0, vdd, 0.0)


def test_crossings_rising_and_falling_of_a_sine():
    t = np.linspace(0, 1e-6, 20001)
    v = 0.6 + 0.6 * np.sin(2 * np.pi * 5e6 * t)
    up = crossings(t, v, 0.6, rising=True)
    down = crossings(t, v, 0.6, rising=False)
    # the sine rises through mid-supply at k/f and falls at (k + 1/2)/f; t = 0 itself is not a crossing
    assert np.allclose(up, np.arange(1, 5) / 5e6, atol=1e-12)
    assert np.allclose(down, (np.arange(5) + 0.5) / 5e6, atol=1e-12)


def test_line_fit_resolves_a_fraction_of_a_period_r3():
    # 25.5 periods in a 10-us window at a random phase: whole-edge counting reads 25 or 26 (up to
    # 3.9% off); the line fit of edge times against index must read within 0.1% (design review R3).
    rng = np.random.default_rng(3)
    f = 2.55e6
    for _ in range(20):
        t0 = rng.uniform(0, 1 / f)
        edges = t0 + np.arange(0, 60) / f
        got = line_fit_frequency(edges, 5e-6, 15e-6)
        assert error_pct(got, f) < 0.1


def test_line_fit_catches_half_and_double_frequency():
    edges = np.arange(100) / 5e6
    assert line_fit_frequency(edges, 0, 10e-6) == pytest.approx(5e6, rel=1e-9)
    assert line_fit_frequency(edges[::2], 0, 10e-6) == pytest.approx(2.5e6, rel=1e-9)


def test_line_fit_fails_with_too_few_edges_or_an_empty_window():
    with pytest.raises(MeasureError):
        line_fit_frequency(np.arange(3) / 1e6, 0, 10e-6)
    with pytest.raises(MeasureError):
        line_fit_frequency(np.arange(100) / 1e6, 5e-6, 5e-6)


def test_error_pct_is_a_magnitude_and_rejects_zero_reference():
    assert error_pct(1.02, 1.0) == pytest.approx(2.0)
    assert error_pct(0.98, 1.0) == pytest.approx(2.0)
    assert error_pct(1.0, 2.0) == pytest.approx(50.0)   # not 100: the reference is the divisor
    with pytest.raises(MeasureError):
        error_pct(1.0, 0.0)


@pytest.mark.parametrize("sign", [+1, -1])
def test_settle_time_of_an_exponential_from_either_side(sign):
    tau = 2e-6
    t = np.linspace(0, 100e-6, 200001)
    start = 5e-6
    y = np.where(t < start, 0.0, 1.0 + sign * 0.5 * np.exp(-(t - start) / tau))
    y[t < start] = 1.0 + sign * 0.5
    # within 1% of 1.0 when 0.5 exp(-x/tau) = 0.01: x = tau ln 50
    assert settle_time(t, y, start, 60e-6, 0.01) == pytest.approx(tau * np.log(50), rel=1e-3)


def test_settle_time_fails_when_never_settled_or_windows_wrong():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError):
        settle_time(t, 1 + t / 1e-6, 5e-6, 60e-6)   # still ramping at the end
    with pytest.raises(MeasureError):
        settle_time(t, np.ones_like(t), 80e-6, 60e-6)
    with pytest.raises(MeasureError):
        settle_time(t[:5], np.ones(4), 0, 1e-6)


def strobes(bits, period=10e-6, t0=100e-6, vdd=1.2):
    t = np.linspace(0, t0 + period * (len(bits) + 2), 400001)
    chip = np.zeros_like(t)
    stb = np.zeros_like(t)
    for i, b in enumerate(bits):
        a = t0 + i * period
        on = (t >= a) & (t < a + 1e-6)
        stb[on] = vdd
        chip[(t >= a) & (t < a + period)] = vdd * b
    return t, chip, stb


def test_decode_chips_reads_the_pattern_in_order():
    bits = [1, 0, 1, 0, 1, 0, 0, 1]
    t, chip, stb = strobes(bits)
    assert decode_chips(t, chip, stb, 0.6) == bits
    # strobes before t_from are not counted
    assert decode_chips(t, chip, stb, 0.6, t_from=125e-6) == bits[3:]


def test_decode_fails_on_a_strobe_that_never_ends():
    t, chip, stb = strobes([1, 0])
    stb[-10:] = 1.2
    stb[t > 109e-6] = 1.2
    with pytest.raises(MeasureError):
        decode_chips(t, chip, stb, 0.6)


def test_chips_ok_counts_matches_and_punishes_surplus_and_inversion():
    exp = [1, 0, 1, 0, 1, 0, 0, 1]
    assert chips_ok(exp, exp) == 8
    assert chips_ok([1 - b for b in exp], exp) == 0          # inverted sign
    assert chips_ok(exp[1:], exp) == 1                        # one chip lost: the rest shift
    assert chips_ok(exp[:7], exp) == 7                        # the last one missing
    assert chips_ok(exp + [1, 1], exp) == 6                   # two spurious strobes
    with pytest.raises(MeasureError):
        chips_ok(exp, [])


def test_chip_frequencies_and_shift_with_fewer_edges_on_carrier_chips():
    # off chips at 5 MHz, on chips at 3.5 MHz (30% fewer edges): the design's sign
    pattern = [1, 0, 1, 0, 1, 0, 0, 1]
    starts = [100e-6 + 10e-6 * i for i in range(8)]
    edges = []
    t = 0.0
    while t < 190e-6:
        k = int((t - 100e-6) // 10e-6)
        on = 0 <= k < 8 and pattern[k] == 1
        t += 1 / (3.5e6 if on else 5e6)
        edges.append(t)
    f = chip_frequencies(np.array(edges), starts, 10e-6, 3.5e-6, 6e-6)
    assert np.allclose(f[[0, 2, 4, 7]], 3.5e6, rtol=1e-6)
    assert np.allclose(f[[1, 3, 5, 6]], 5e6, rtol=1e-6)
    assert shift_pct(f, [p == 1 for p in pattern]) == pytest.approx(30.0, rel=1e-6)
    # the other sign reads as a magnitude too, against the off frequency
    assert shift_pct(f, [p == 0 for p in pattern]) == pytest.approx(100 * 1.5 / 3.5, rel=1e-6)
    with pytest.raises(MeasureError):
        shift_pct(f, [True] * 8)
    with pytest.raises(MeasureError):
        chip_frequencies(np.array(edges), starts, 10e-6, 5e-6, 6e-6)


def test_mean_between_a_ramp_and_bad_windows():
    t = np.linspace(0, 10, 1001)
    assert mean_between(t, t, 2, 4) == pytest.approx(3.0)
    assert mean_between(t, 2 * t, 2, 4) == pytest.approx(6.0)
    with pytest.raises(MeasureError):
        mean_between(t, t, 4, 2)
    with pytest.raises(MeasureError):
        mean_between(t, t, 5, 11)
    with pytest.raises(MeasureError):
        mean_between(t, t[:-1], 2, 4)
    bad = t.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        mean_between(t, bad, 2, 4)


def test_single_crossing_finds_the_preset_release_and_not_the_rise():
    # PRESET rises at 10 us and falls at 45.5 us: the falling crossing is the release, the rising one
    # is the other edge; a 2-ns ramp puts each at its midpoint
    t = np.linspace(0, 112e-6, 112001)
    v = np.interp(t, [0, 10e-6, 10.002e-6, 45.5e-6, 45.502e-6, 112e-6], [0, 0, 1.2, 1.2, 0, 0])
    assert single_crossing(t, v, 0.6, False, 5e-6, 100e-6) == pytest.approx(45.501e-6, abs=1e-12)
    assert single_crossing(t, v, 0.6, True, 5e-6, 100e-6) == pytest.approx(10.001e-6, abs=1e-12)
    # the window decides: no falling edge before 40 us
    with pytest.raises(MeasureError):
        single_crossing(t, v, 0.6, False, 5e-6, 40e-6)


def test_single_crossing_fails_on_two_edges_or_a_window_outside_the_run():
    t = np.linspace(0, 100e-6, 10001)
    v = np.where((t > 20e-6) & (t < 30e-6) | (t > 60e-6) & (t < 70e-6), 1.2, 0.0)   # two pulses
    with pytest.raises(MeasureError):
        single_crossing(t, v, 0.6, False, 0, 100e-6)
    with pytest.raises(MeasureError):
        single_crossing(t, v, 0.6, False, 50e-6, 120e-6)
    with pytest.raises(MeasureError):
        single_crossing(t[:-1], v, 0.6, False, 0, 90e-6)


def test_drift_pct_of_a_settled_and_a_moving_oscillator():
    # settled at 5 MHz: no drift; a frequency that steps from 5 to 5.05 MHz at mid-window: +1%
    assert drift_pct(np.arange(100) / 5e6, 5e-6, 15e-6) == pytest.approx(0.0, abs=1e-9)
    mid = 10e-6
    up = np.concatenate((np.arange(0, mid, 1 / 5e6), mid + np.arange(1, 60) / 5.05e6))
    d = drift_pct(up, 5e-6, 15e-6)
    # (5.05 - 5) / f_whole, where the whole window's fit lies between the two
    assert 0.95 < d < 1.05
    # the other way round reads negative: the sign is second half minus first half
    down = np.concatenate((np.arange(0, mid, 1 / 5.05e6), mid + np.arange(1, 60) / 5e6))
    assert drift_pct(down, 5e-6, 15e-6) == pytest.approx(-d, rel=0.02)


def test_drift_pct_fails_without_edges_in_a_half():
    edges = np.arange(0, 10e-6, 1 / 5e6)        # the ring stops at 10 us
    with pytest.raises(MeasureError):
        drift_pct(edges, 5e-6, 15e-6)


def test_levels_around_reads_each_side_of_the_release():
    # 185.6 mV during preset, 185.4 mV after the release at 45.5 us, with a 5 mV kick for 1 us after
    # it that the after-window must skip
    t = np.linspace(0, 112e-6, 224001)
    y = np.where(t < 45.5e-6, 0.1856, 0.1854) + np.where((t >= 45.5e-6) & (t < 46.5e-6), 0.005, 0.0)
    pre, post = levels_around(t, y, 45.5e-6, (-5e-6, -0.5e-6), (3e-6, 8e-6))
    assert pre == pytest.approx(0.1856, abs=1e-9)
    assert post == pytest.approx(0.1854, abs=1e-9)
    # an event read 10 us late puts the "before" window after the step: it must read the later level
    assert levels_around(t, y, 55.5e-6, (-5e-6, -0.5e-6), (3e-6, 8e-6))[0] == pytest.approx(0.1854, abs=1e-9)
    with pytest.raises(MeasureError):
        levels_around(t, y, 45.5e-6, (3e-6, 8e-6), (-5e-6, -0.5e-6))     # swapped windows
    with pytest.raises(MeasureError):
        levels_around(t, y, 108e-6, (-5e-6, -0.5e-6), (3e-6, 8e-6))      # after-window past the run


def test_settled_error_is_decided_only_on_a_reproducible_point():
    # 0.38% against a point whose VCTRL moved 0.011 mV: decided; the same error at 0.307 mV: undecided
    assert settled_error(0.38, 0.011, 0.2) == ("osc_error_pct", 0.38)
    assert settled_error(2.32, 0.307, 0.2) == ("undecided_error_pct", 2.32)
    # the limit itself decides; a spread twice the limit does not
    assert settled_error(1.0, 0.2, 0.2)[0] == "osc_error_pct"
    assert settled_error(1.0, 0.4, 0.2)[0] == "undecided_error_pct"
    # the error passes through unchanged in both cases
    assert settled_error(0.05, 0.1, 0.2)[1] == 0.05 and settled_error(0.05, 0.3, 0.2)[1] == 0.05


@pytest.mark.parametrize("args", [(float("nan"), 0.1, 0.2), (1.0, float("nan"), 0.2), (1.0, -0.1, 0.2),
                                  (-1.0, 0.1, 0.2), (1.0, 0.1, float("inf"))])
def test_settled_error_fails_on_a_garbled_input(args):
    with pytest.raises(MeasureError):
        settled_error(*args)
