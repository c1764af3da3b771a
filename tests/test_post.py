"""Bench post-processing: what a run simulated, its transistor count, the start figure."""
import pytest

from wur import MeasureError
import numpy as np

from wur.post import netlist_kind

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


def test_start_settle_reads_the_known_start_and_fails_unsettled():
    from wur.post import bias_settle_us
    # the reference rises as 1 - exp(-t/1us) after the fall at 5 us: within 1% at ln(100) us; a run
    # that ends 20 us after the fall, final value from its last 5 us
    t = np.linspace(0, 25e-6, 250_001)
    vr = np.where(t < 5e-6, 0.0, 0.06 * (1 - np.exp(-(t - 5e-6) / 1e-6)))
    vecs = {"time": t, "v(xafe.xbias.vr)": vr}
    assert bias_settle_us(vecs, 5e-6) == pytest.approx(np.log(100), rel=2e-3)
    slow = dict(vecs, **{"v(xafe.xbias.vr)": np.where(t < 5e-6, 0.0, 0.06 * (1 - np.exp(-(t - 5e-6) / 1.5e-6)))})
    assert bias_settle_us(slow, 5e-6) == pytest.approx(1.5 * np.log(100), rel=2e-3)   # 1.5x the tau, 1.5x the time
    with pytest.raises(MeasureError):
        bias_settle_us({"time": t}, 5e-6)                                      # no VR vector
    with pytest.raises(MeasureError):
        bias_settle_us(dict(vecs, **{"v(xafe.xbias.vr)": t.copy()}), 5e-6)      # still ramping at the end


def test_mos_count_walks_the_hierarchy_once_per_instance():
    from wur.post import mos_count
    deck = """* top
.subckt inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=1u m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=1u m=4
.ends inv
.subckt pair A B VDD VSS
x1 M A VDD VSS inv
x2 B M VDD VSS inv
XR1 A B 0 rppd w=1u l=1u
.ends pair
xa a b vdd 0 pair
xb c
+ d vdd 0 inv
XM9 d c 0 0 sg13_lv_nmos w=1u l=1u
"""
    # two inverters in the pair (4), one inverter (2), one lone device (1); m = 4 is one evaluation
    assert mos_count(deck) == 7
    assert mos_count(deck.replace("xa a b vdd 0 pair\n", "")) == 3
    with pytest.raises(MeasureError):
        mos_count(deck.replace("x2 B M VDD VSS inv", "x2 B M VDD VSS nand"))    # undefined subcircuit
