"""Bench post-processing: what a run simulated, and the wake figures."""
import pytest

from wur import MeasureError
import numpy as np

from wur.post import netlist_kind, wake_figures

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
    # the reference settles as 1 - 0.5 exp(-t/2us) after the pin falls at 5 us; the ring runs at
    # 5.1 MHz; the supply delivers 10 uW from 100 us after the fall on, 20 uW before
    t = np.linspace(0, 112e-6, 2_000_001)
    vr = np.where(t < 5e-6, 0.0, 0.06 * (1 - 0.5 * np.exp(-(t - 5e-6) / 2e-6)))
    wake = {"time": t, "v(tap0)": _clock(5.1e6, t), "v(avdd)": np.full_like(t, 1.2),
            "v(xafe.xbias.vr)": vr, "p_avdd": np.where(t < 105e-6, 20e-6, 10e-6)}
    wake_figures(wake)
    out = capsys.readouterr().out
    got = _figures(out)
    assert got["bias_settle_us"] == pytest.approx(2 * np.log(50), rel=2e-3)
    assert got["f100_mhz"] == pytest.approx(5.1, rel=1e-4)
    assert got["power_uw"] == pytest.approx(10.0, rel=1e-3)    # the window, not the earlier 20 uW
    # no settled frequency yet: the figure is not printed, and the reason is
    assert "osc_error_pct" not in got and "osc_error_pct: not measured" in out


def test_wake_figures_fail_without_power_or_reference():
    t = np.linspace(0, 112e-6, 200_001)
    wake = {"time": t, "v(tap0)": _clock(5e6, t), "v(avdd)": np.full_like(t, 1.2),
            "v(xafe.xbias.vr)": np.full_like(t, 0.06)}
    with pytest.raises(MeasureError):
        wake_figures(wake)                                   # no p_avdd
    wake["p_avdd"] = np.full_like(t, 1e-5)
    wake["v(xafe.xbias.vr)"] = t.copy()                      # still ramping at the end of the run
    with pytest.raises(MeasureError):
        wake_figures(wake)
