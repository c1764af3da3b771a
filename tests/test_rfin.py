"""wur.rfin: the detector's RF input admittance, errors, source level, sweeps and netlist copies."""
import math

import numpy as np
import pytest

from wur import MeasureError
from wur.rfin import (admittance, at_freq, err_pct, instance_count, peak, ports, read_sweep, renamed,
                      source_vpk, subckt_block, write_sweep)

F = 868.3e6
W = 2 * math.pi * F


def test_admittance_of_a_parallel_rc_and_of_a_series_rc():
    c, g = admittance(F, 1.0, 1 / 100e3 + 1j * W * 50e-15)
    assert c == pytest.approx(50e-15, rel=1e-9) and g == pytest.approx(10e-6, rel=1e-9)
    # 150 fF in series with 10 kOhm: Y = jwC / (1 + jwRC)
    y = 1j * W * 150e-15 / (1 + 1j * W * 10e3 * 150e-15)
    c, g = admittance(F, 2.0, 2.0 * y)                   # the port's voltage cancels
    x = W * 10e3 * 150e-15
    assert c == pytest.approx(150e-15 / (1 + x * x), rel=1e-9)
    assert g == pytest.approx(W * 150e-15 * x / (1 + x * x), rel=1e-9)
    c2, g2 = admittance(F, 1.0, -y)                       # current the other way: both signs turn
    assert c2 < 0 and g2 < 0


def test_admittance_without_a_voltage_or_frequency_fails():
    with pytest.raises(MeasureError):
        admittance(F, 0.0, 1e-6)
    with pytest.raises(MeasureError):
        admittance(0.0, 1.0, 1e-6)
    with pytest.raises(MeasureError):
        admittance(F, complex("nan"), 1e-6)


def test_error_sign_and_size_both_ways():
    assert err_pct(63.2, 53.5) == pytest.approx(18.13, abs=0.01)     # reads high: positive
    assert err_pct(15.1, 40.3) == pytest.approx(-62.53, abs=0.01)    # reads low: negative
    assert err_pct(-5.0, -4.0) == pytest.approx(-25.0)               # against the size of ref
    with pytest.raises(MeasureError):
        err_pct(1.0, 0.0)


def test_source_level_at_minus_60_dbm_in_50_ohm():
    assert source_vpk(-60.0) == pytest.approx(0.6325e-3, rel=1e-3)   # sqrt(8 * 50 * 1 nW)
    assert source_vpk(-50.0) / source_vpk(-60.0) == pytest.approx(math.sqrt(10))
    with pytest.raises(MeasureError):
        source_vpk(-60.0, 0.0)


def test_value_at_the_carrier_must_be_a_point_of_the_sweep():
    f = np.array([868.2e6, 868.3e6, 868.4e6])
    assert at_freq(f, np.array([1, 2 + 1j, 3]), F) == 2 + 1j
    with pytest.raises(MeasureError):
        at_freq(f[[0, 2]], np.array([1, 3]), F)
    with pytest.raises(MeasureError):
        at_freq(np.array([F, F]), np.array([1, 2]), F)


def test_peak_inside_the_sweep_and_at_its_end():
    f = np.linspace(800e6, 940e6, 141)
    mag = 1 / (1 + ((f - 866e6) / 50e6) ** 2)
    fp, vp = peak(f, mag)
    assert fp == pytest.approx(866e6) and vp == pytest.approx(1.0)
    fp, _ = peak(f, mag[::-1])                                        # the other way round
    assert fp == pytest.approx(874e6)
    with pytest.raises(MeasureError):
        peak(f, f)                                                    # largest at the end: no peak


CELLS = """* two cells
.subckt wur_det AVDD AVSS RFIN VDET IDET1 IDET2 EN ENB
X1 A B AVSS rhigh l=10u w=0.5u
X2 B C AVSS rhigh
+ l=10u w=0.5u
X3 NDD G1 VS1 AVSS sg13_lv_nmos w=8u l=0.5u
X4 G1 RFIN cap_cmim w=10e-6 l=10e-6
C1 G1 AVSS 2f
.ends
.subckt other A
.ends other
"""


def test_a_cell_copied_renamed_and_counted():
    b = subckt_block(CELLS, "WUR_DET")
    assert b[0].startswith(".subckt wur_det") and b[-1] == ".ends" and len(b) == 7
    r = renamed(b, "wur_det_full")
    assert r[0].split()[1] == "wur_det_full" and r[-1] == ".ends wur_det_full"
    assert ports(r) == ["AVDD", "AVSS", "RFIN", "VDET", "IDET1", "IDET2", "EN", "ENB"]
    assert instance_count(b) == {"mos": 1, "cmim": 1, "res": 2, "c": 1}


def test_a_missing_or_unended_cell_fails():
    with pytest.raises(MeasureError):
        subckt_block(CELLS, "wur_bias")
    with pytest.raises(MeasureError):
        subckt_block(".subckt wur_det A B\nR1 A B 1k\n", "wur_det")
    with pytest.raises(MeasureError):
        renamed([".subckt a X", ".subckt b Y", ".ends b", ".ends a"], "c")


def test_sweep_round_trip_and_a_garbled_file(tmp_path):
    f = np.array([800e6, 868.3e6])
    p = tmp_path / "s.csv"
    write_sweep(str(p), f, {"g1_sim": np.array([1 + 1j, 3 + 4j])})
    ff, cols = read_sweep(str(p))
    assert list(ff) == [800e6, 868.3e6] and cols["g1_sim"][1] == pytest.approx(5.0)
    p.write_text("freq_hz,g1_sim\n800e6,x\n")
    with pytest.raises(MeasureError):
        read_sweep(str(p))
    with pytest.raises(MeasureError):
        read_sweep(str(tmp_path / "missing.csv"))
