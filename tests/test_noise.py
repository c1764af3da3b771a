"""Noise weighting, ngspice noise output and the detector step (wur/noise.py) on inputs with known answers."""
import math
import struct

import numpy as np
import pytest

from wur import MeasureError
from wur.noise import (CHIP_S, chip_weight, device_psd, group_sigmas, highpass_weight, instance_path,
                       pair_weight, read_noise_raw, settled_step, windowed_rms)

T = CHIP_S
F = np.geomspace(1.0, 1e7, 71)               # the bench's band: 10 points a decade, 1 Hz to 10 MHz


def test_white_noise_reads_its_density_over_the_chip_bandwidth_in_both_windows():
    s0 = (100e-9) ** 2                          # 100 nV/rtHz
    want = math.sqrt(s0 / (2 * T))              # noise bandwidth 1 / (2T) = 50 kHz: 22.36 uV
    assert windowed_rms(F, np.full_like(F, s0), pair_weight) == pytest.approx(want, rel=3e-3)
    assert windowed_rms(F, np.full_like(F, s0), chip_weight) == pytest.approx(want, rel=3e-3)
    # a factor 4 in density is a factor 2 in rms
    assert windowed_rms(F, np.full_like(F, 4 * s0), pair_weight) == pytest.approx(2 * want, rel=3e-3)


def test_flicker_noise_in_the_pair_difference():
    # S = A / f: sigma^2 = A * integral of 2 sin^4(x) / x^3 dx = 2 ln2 A, whatever T
    a = 1e-10
    f = np.geomspace(1e-2, 1e8, 101)
    assert windowed_rms(f, a / f, pair_weight) == pytest.approx(math.sqrt(2 * math.log(2) * a), rel=3e-3)


def test_flicker_noise_in_one_chip_depends_on_the_high_pass():
    from scipy.integrate import quad
    a = 1e-10

    def ref(f_hp):
        g = lambda x: a / x * np.sinc(x * T) ** 2 * x * x / (x * x + f_hp * f_hp)
        edges = np.concatenate(([1.0], np.geomspace(10, 1e5, 9), np.arange(2e5, 1e7 + 1, 1e5)))
        return math.sqrt(sum(quad(g, lo, hi, limit=200)[0] for lo, hi in zip(edges[:-1], edges[1:])))
    for f_hp in (100.0, 1e3):
        w = lambda x, fh=f_hp: chip_weight(x) * highpass_weight(x, fh)
        assert windowed_rms(F, a / F, w) == pytest.approx(ref(f_hp), rel=5e-3)
    lo = windowed_rms(F, a / F, lambda x: chip_weight(x) * highpass_weight(x, 1e3))
    hi = windowed_rms(F, a / F, lambda x: chip_weight(x) * highpass_weight(x, 100.0))
    assert hi > lo * 1.2                        # a lower high-pass lets more flicker in


def test_the_weights_at_known_points():
    assert pair_weight([1 / (2 * T)])[0] == pytest.approx(2 * (2 / math.pi) ** 2, rel=1e-12)
    assert pair_weight([1 / T, 2 / T])[0] == pytest.approx(0, abs=1e-20)
    assert chip_weight([0.0])[0] == pytest.approx(1.0)
    assert pair_weight([1.0])[0] == pytest.approx(2 * (math.pi * T) ** 2, rel=1e-6)   # f^2 at low f
    assert highpass_weight([100.0], 100.0)[0] == pytest.approx(0.5)


@pytest.mark.parametrize("f, psd", [([1.0], [1e-15]), ([10.0, 1.0], [1e-15, 1e-15]), ([0.0, 1.0], [1e-15, 1e-15]),
                                    ([1.0, 10.0], [1e-15, -1e-15]), ([1.0, 10.0], [1e-15, float("nan")]),
                                    ([1.0, 10.0], [1e-15])])
def test_garbled_spectra_fail(f, psd):
    with pytest.raises(MeasureError):
        windowed_rms(f, psd, pair_weight)


@pytest.mark.parametrize("f_hp", [0.0, -1.0, float("nan")])
def test_a_bad_high_pass_fails(f_hp):
    with pytest.raises(MeasureError):
        highpass_weight([1.0, 2.0], f_hp)


def test_group_sigmas_refer_by_the_gain_and_reject_a_bad_one():
    s0 = (100e-9) ** 2
    r = group_sigmas(F, {"a": np.full_like(F, s0), "b": np.full_like(F, 4 * s0)}, pair_weight, 20.0)
    assert r["a"] == pytest.approx(math.sqrt(s0 / (2 * T)) / 20, rel=3e-3)
    assert r["b"] == pytest.approx(2 * r["a"], rel=1e-6)
    for g in (0.0, -20.0, float("inf")):
        with pytest.raises(MeasureError):
            group_sigmas(F, {"a": np.full_like(F, s0)}, pair_weight, g)


# ---- ngspice's per-device noise vectors ----

def vecs(order):
    a = np.array([3.0, 4.0])
    b = np.array([1.0, 2.0])
    src = [("onoise_n.x1.m_idid", a), ("onoise_n.x1.m_flicker", b), ("onoise_n.x1.m_flicker", np.zeros(2)),
           ("onoise_n.x11.m_idid", b), ("onoise_rb_thermal", a)]
    heads = [("onoise_n.x1.m", np.array([9.0, 9.0])),       # a head holding another device's figure
             ("onoise_n.x11.m", b), ("onoise_rb", a)]
    tot = np.sqrt(a ** 2 + b ** 2 + b ** 2 + a ** 2)
    allv = heads + src if order else src[::-1] + heads[::-1]
    return allv + [("onoise_spectrum", tot), ("inoise_spectrum", tot)]


@pytest.mark.parametrize("order", [True, False])
def test_device_psd_sums_each_devices_sources_and_drops_the_heads(order):
    dev, tot = device_psd(vecs(order))
    assert set(dev) == {"n.x1.m", "n.x11.m", "rb"}       # x11 is not taken for x1, in either order
    assert dev["n.x1.m"] == pytest.approx([10.0, 20.0])
    assert dev["n.x11.m"] == pytest.approx([1.0, 4.0])
    assert dev["rb"] == pytest.approx([9.0, 16.0])
    assert tot == pytest.approx([20.0, 40.0])


def test_device_psd_fails_when_the_devices_do_not_add_up_or_a_vector_is_missing():
    v = vecs(True)
    bad = [(n, x * 1.1 if n == "onoise_spectrum" else x) for n, x in v]
    with pytest.raises(MeasureError):
        device_psd(bad)
    with pytest.raises(MeasureError):
        device_psd([(n, x) for n, x in v if n != "onoise_spectrum"])
    with pytest.raises(MeasureError):
        device_psd([(n, x) for n, x in v if n in ("onoise_spectrum", "inoise_spectrum")])


@pytest.mark.parametrize("name, path", [("n.xafe.xdet.x17.nsg13_lv_nmos", "xafe.xdet.x17"),
                                        ("n.xafe.xbias.xrb.nr1", "xafe.xbias.xrb"),
                                        ("r.xafe.r1", "xafe"), ("rsrc", "rsrc"), ("n.xr1", "xr1")])
def test_instance_paths(name, path):
    assert instance_path(name) == path


def write_raw(path, names, rows, cut=0):
    head = ("Title: t\nDate: x\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
            "No. Variables: %d\nNo. Points: %d\nVariables:\n" % (len(names), len(rows)))
    head += "".join("\t%d\t%s\tvoltage-density\n" % (i, n) for i, n in enumerate(names))
    data = b"".join(struct.pack("<%dd" % len(r), *r) for r in rows)
    with open(path, "wb") as f:
        f.write(head.encode() + b"Binary:\n" + (data[:-cut] if cut else data))


def test_read_noise_raw_keeps_names_with_spaces_and_repeated_names(tmp_path):
    p = tmp_path / "n.raw"
    names = ["frequency", "onoise_spectrum", "onoise_n.xr1.nr1_body thermal noise", "onoise_n.x1.m_flicker",
             "onoise_n.x1.m_flicker"]
    write_raw(p, names, [[1.0, 5.0, 3.0, 0.0, 4.0], [10.0, 6.0, 3.5, 0.0, 1.0]])
    f, v = read_noise_raw(str(p))
    assert list(f) == [1.0, 10.0]
    assert [n for n, _ in v] == names[1:]
    assert list(v[1][1]) == [3.0, 3.5]
    assert list(v[3][1]) == [4.0, 1.0]


def test_read_noise_raw_fails_on_a_missing_or_cut_file_or_a_wrong_scale(tmp_path):
    with pytest.raises(MeasureError):
        read_noise_raw(str(tmp_path / "none.raw"))
    p = tmp_path / "cut.raw"
    write_raw(p, ["frequency", "onoise_spectrum"], [[1.0, 2.0], [10.0, 3.0]], cut=4)
    with pytest.raises(MeasureError):
        read_noise_raw(str(p))
    q = tmp_path / "time.raw"
    write_raw(q, ["time", "v(x)"], [[0.0, 2.0], [1.0, 3.0]])
    with pytest.raises(MeasureError):
        read_noise_raw(str(q))


# ---- the detector's step ----

def carrier_wave(d_v, tau=0.2e-6, t_on=1e-6, stop=4e-6, ripple=20e-6):
    t = np.linspace(0, stop, 40001)
    v = 0.63 + d_v * (1 - np.exp(-np.clip(t - t_on, 0, None) / tau))
    v += ripple * np.sin(2 * np.pi * 868.3e6 * t) * (t > t_on)    # residual carrier, averaged out
    return t, v


@pytest.mark.parametrize("d_v", [89e-6, -89e-6, 200e-6])
def test_the_step_keeps_its_size_and_sign(d_v):
    t, v = carrier_wave(d_v)
    step, drift = settled_step(t, v, (0.3e-6, 0.9e-6), (3.0e-6, 4.0e-6))
    assert step == pytest.approx(d_v, rel=1e-3)
    assert abs(drift) < 1e-3 * abs(d_v)


def test_a_step_that_has_not_settled_fails():
    t, v = carrier_wave(89e-6, tau=2e-6)
    with pytest.raises(MeasureError):
        settled_step(t, v, (0.3e-6, 0.9e-6), (3.0e-6, 4.0e-6))


@pytest.mark.parametrize("off, on", [((3.0e-6, 4.0e-6), (0.3e-6, 0.9e-6)), ((0.3e-6, 3.5e-6), (3.0e-6, 4.0e-6)),
                                     ((0.3e-6, 0.9e-6), (3.0e-6, 4.5e-6)), ((0.9e-6, 0.3e-6), (3.0e-6, 4.0e-6)),
                                     ((0.3e-6,), (3.0e-6, 4.0e-6))])
def test_swapped_overlapping_outside_or_garbled_windows_fail(off, on):
    t, v = carrier_wave(89e-6)
    with pytest.raises(MeasureError):
        settled_step(t, v, off, on)


def test_a_flat_wave_has_no_step():
    t = np.linspace(0, 4e-6, 101)
    with pytest.raises(MeasureError):
        settled_step(t, np.full_like(t, 0.63), (0.3e-6, 0.9e-6), (3.0e-6, 4.0e-6))
