"""Bench post-processing: what a run simulated, the wake figures, includes."""
import pytest

from wur import MeasureError
import numpy as np

from wur.post import netlist_kind, wake_figures
from wur.spicerun import expand_includes

SCH = "** sch_path: x\n.subckt {c} A B\nXM1 A B 0 0 sg13_lv_nmos w=1u l=1u\n.ends\n"


def test_netlist_kind_tells_schematic_from_other(tmp_path):
    cells = ("wur_bias", "wur_det", "wur_amp", "wur_osc")
    for c in cells:
        (tmp_path / f"{c}.spice").write_text(SCH.format(c=c))
    sim = "".join(f"* {c}\n.subckt {c} A B\nXM1 A B 0 0 sg13_lv_nmos w=1u l=1u\n.ends {c}\n"
                  for c in cells)
    assert set(netlist_kind(sim, str(tmp_path)).values()) == {"schematic"}
    changed = sim.replace(".subckt wur_det A B\nXM1 A B 0 0 sg13_lv_nmos w=1u l=1u",
                          ".subckt wur_det A B\nXM1 A B 0 0 sg13_lv_nmos w=1u l=1u\nC1 A 0 1f")
    kinds = netlist_kind(changed, str(tmp_path))
    assert kinds["wur_det"].startswith("not the schematic")
    assert kinds["wur_amp"] == "schematic"
    with pytest.raises(MeasureError):
        netlist_kind(sim.replace("wur_osc", "other"), str(tmp_path))


def _clock(f, t, phase=0.0):
    return np.where(np.sin(2 * np.pi * f * t + phase) >= 0, 1.2, 0.0)


def _figures(out):
    vals = {}
    for line in out.splitlines():
        name, eq, value = line.partition(" = ")
        if eq:
            vals[name] = float(value)
    return vals


def test_wake_figures_on_known_waveforms(capsys):
    # wake run: the reference settles as 1 - 0.5 exp(-t/2us) after the pin falls at 5 us; the ring
    # runs at 5.1 MHz at 100 us; the listening run holds 5.0 MHz, 10 uW, the same reference.
    t = np.linspace(0, 112e-6, 2_000_001)
    vr = np.where(t < 5e-6, 0.0, 0.06 * (1 - 0.5 * np.exp(-(t - 5e-6) / 2e-6)))
    wake = {"time": t, "v(tap0)": _clock(5.1e6, t), "v(avdd)": np.full_like(t, 1.2),
            "v(xafe.xbias.vr)": vr, "v(xafe.vctrl)": np.full_like(t, 0.2)}
    tl = np.linspace(0, 30e-6, 600_001)
    listen = {"time": tl, "v(tap0)": _clock(5.0e6, tl, 0.3), "v(avdd)": np.full_like(tl, 1.2),
              "v(xafe.xbias.vr)": np.full_like(tl, 0.06), "v(xafe.vctrl)": np.full_like(tl, 0.199),
              "p_avdd": np.full_like(tl, 10e-6)}
    wake_figures(wake, listen)
    got = _figures(capsys.readouterr().out)
    assert got["bias_settle_us"] == pytest.approx(2 * np.log(50), rel=2e-3)
    assert got["osc_error_pct"] == pytest.approx(2.0, abs=0.01)      # against 5.0, not 5.1 MHz
    assert got["power_uw"] == pytest.approx(10.0, rel=1e-6)
    assert got["vctrl_wake_minus_listen_mv"] == pytest.approx(1.0, rel=1e-6)
    # the listening frequency is the reference: swap the runs and the error is 2/5.1, not 2/5.0
    wake2 = dict(wake, **{"v(tap0)": _clock(5.0e6, t)})
    listen2 = dict(listen, **{"v(tap0)": _clock(5.1e6, tl, 0.3)})
    wake_figures(wake2, listen2)
    got2 = _figures(capsys.readouterr().out)
    assert got2["osc_error_pct"] == pytest.approx(100 * 0.1 / 5.1, abs=0.01)


def test_wake_figures_fail_without_the_listening_power():
    t = np.linspace(0, 112e-6, 200_001)
    wake = {"time": t, "v(tap0)": _clock(5e6, t), "v(avdd)": np.full_like(t, 1.2),
            "v(xafe.xbias.vr)": np.full_like(t, 0.06), "v(xafe.vctrl)": np.full_like(t, 0.2)}
    listen = {k: v[:60_001] for k, v in wake.items()}
    with pytest.raises(MeasureError):
        wake_figures(wake, listen)


def test_expand_includes_inlines_root_files_and_fails_on_a_missing_one(tmp_path):
    (tmp_path / "a.inc").write_text("r1 a b 1k\n.include $ROOT/b.inc\n")
    (tmp_path / "b.inc").write_text("c1 b 0 1p\n")
    text = expand_includes(".include $ROOT/a.inc\nv1 a 0 1\n* $ROOT/x\n", str(tmp_path))
    assert "r1 a b 1k" in text and "c1 b 0 1p" in text and ".include" not in text
    assert f"* {tmp_path}/x" in text
    with pytest.raises(MeasureError):
        expand_includes(".include $ROOT/missing.inc\n", str(tmp_path))
