"""Step measurements (wur/step.py) on signals with known answers."""
import numpy as np
import pytest

from wur import MeasureError
from wur.step import half_drift, level_step, step_shift

BEFORE, AFTER = (4e-6, 11e-6), (14e-6, 21e-6)


def ring(f1, f2, t_step=12.5e-6, stop=21.2e-6):
    """Edge times of a ring at f1 until t_step, then at f2 (the step between the windows)."""
    a = np.arange(0, t_step, 1 / f1)
    b = a[-1] + np.arange(1, int((stop - a[-1]) * f2) + 1) / f2
    return np.concatenate((a, b))


def test_a_rise_reads_positive_and_its_size():
    f_b, f_a, s = step_shift(ring(5e6, 6.5e6), BEFORE, AFTER, 1.0)
    assert f_b == pytest.approx(5e6, rel=1e-9)
    assert f_a == pytest.approx(6.5e6, rel=1e-9)
    assert s == pytest.approx(30.0, rel=1e-9)


def test_a_fall_reads_negative_against_the_before_frequency():
    f_b, f_a, s = step_shift(ring(6.5e6, 5e6), BEFORE, AFTER, 1.0)
    assert (f_b, f_a) == (pytest.approx(6.5e6, rel=1e-9), pytest.approx(5e6, rel=1e-9))
    assert s == pytest.approx(-100 * 1.5 / 6.5, rel=1e-9)   # not -30: the divisor is f_before


def test_the_shift_is_per_unit_of_step_and_keeps_the_step_sign():
    e = ring(5e6, 6.5e6)
    assert step_shift(e, BEFORE, AFTER, 2.0)[2] == pytest.approx(15.0, rel=1e-9)
    assert step_shift(e, BEFORE, AFTER, -1.0)[2] == pytest.approx(-30.0, rel=1e-9)


def test_a_ring_that_did_not_move_reads_zero():
    assert step_shift(ring(5e6, 5e6), BEFORE, AFTER, 1.0)[2] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("before, after", [(AFTER, BEFORE), ((4e-6, 15e-6), AFTER), ((11e-6, 4e-6), AFTER),
                                           ((4e-6, float("nan")), AFTER), ((4e-6,), AFTER)])
def test_swapped_overlapping_or_garbled_windows_fail(before, after):
    with pytest.raises(MeasureError):
        step_shift(ring(5e6, 6.5e6), before, after, 1.0)
    with pytest.raises(MeasureError):
        t = np.linspace(0, 21.2e-6, 1001)
        level_step(t, t, before, after)


@pytest.mark.parametrize("step", [0.0, float("nan"), float("inf")])
def test_a_zero_or_garbled_step_fails(step):
    with pytest.raises(MeasureError):
        step_shift(ring(5e6, 6.5e6), BEFORE, AFTER, step)


def test_a_ring_that_stopped_fails():
    edges = np.arange(0, 11e-6, 1 / 5e6)          # no edge after the step
    with pytest.raises(MeasureError):
        step_shift(edges, BEFORE, AFTER, 1.0)


def test_level_step_both_ways_and_half_drift():
    t = np.linspace(0, 21.2e-6, 21201)
    up = np.where(t < 12.5e-6, 0.9100, 0.8915)     # VCTRL falls 18.5 mV at the step
    assert level_step(t, up, BEFORE, AFTER) == pytest.approx(-0.0185, abs=1e-12)
    down = np.where(t < 12.5e-6, 0.8915, 0.9100)   # the other order rises by as much
    assert level_step(t, down, BEFORE, AFTER) == pytest.approx(0.0185, abs=1e-12)
    assert level_step(t, 0.9 + 0.0 * t, BEFORE, AFTER) == pytest.approx(0.0, abs=1e-12)
    # a ramp of 1 mV/us: the halves of a 7-us window differ by 3.5 mV, a flat level by nothing
    ramp = 0.9 + 1e3 * t
    assert half_drift(t, ramp, 14e-6, 21e-6) == pytest.approx(3.5e-3, rel=1e-6)
    assert half_drift(t, -ramp, 14e-6, 21e-6) == pytest.approx(-3.5e-3, rel=1e-6)
    assert half_drift(t, up, 14e-6, 21e-6) == pytest.approx(0.0, abs=1e-12)


def test_level_step_fails_outside_the_run_or_on_garbled_samples():
    t = np.linspace(0, 15e-6, 1001)
    with pytest.raises(MeasureError):
        level_step(t, t, BEFORE, AFTER)             # the after window ends past the run
    t = np.linspace(0, 21.2e-6, 1001)
    y = 0.9 + 0 * t
    y[500] = np.nan
    with pytest.raises(MeasureError):
        level_step(t, y, BEFORE, AFTER)
