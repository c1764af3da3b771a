"""The noise bench's copies of the front end and its grouping of the detector's devices (benches/noise.py)."""
import importlib.util
import os

import pytest

from wur import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("noise_bench", os.path.join(ROOT, "benches", "noise.py"))
noise = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noise)

AFE = """* front end
.subckt wur_afe AVDD AVSS RFIN PD PRESET TAP[4] TAP[3] TAP[2] TAP[1] TAP[0]
xpden EN PD AVDD AVSS sg13g2_inv_1
xbias AVDD AVSS EN PD IDET1 IDET2 IOSC VREF NBIAS PBIAS wur_bias
xdet AVDD AVSS RFIN VDET IDET1 IDET2 EN PD wur_det
xamp AVDD AVSS VDET VCTRL VREF NBIAS PRESET PD wur_amp
xosc AVDD AVSS VCTRL IOSC PBIAS EN PD TAP[4] TAP[3] TAP[2] TAP[1] TAP[0] wur_osc
cw_vdet VDET AVSS 4f
cw_vctrl VCTRL AVSS 10f
cw_iosc IOSC AVSS 30f
.ends wur_afe
"""

# an extracted-looking detector: devices numbered, nets by label
DET = """.subckt wur_det AVDD AVSS RFIN VDET IDET1 IDET2 EN ENB
X2 AVSS IDET1 vs1 AVSS sg13_lv_nmos w=4u l=4u m=4
X5 AVSS IDET1 IDET1 AVSS sg13_lv_nmos w=4u l=4u
X17 ndd g1 vs1 AVSS sg13_lv_nmos w=8u l=0.5u
X41 ndd g2 VDET AVSS sg13_lv_nmos w=8u l=0.5u
X18 AVDD ENB ndd AVDD sg13_lv_pmos w=2u l=0.5u
X38 g1 RFIN cap_cmim l=10u w=10u
X14 g2 RFIN cap_cmim l=10u w=10u
X55 EN g1 AVSS rppd l=190u w=0.5u
X13 vs1 g2 AVSS rppd l=190u w=0.5u
C1 g1 AVSS 1f
.ends wur_det
.subckt wur_amp AVDD AVSS VDET VCTRL VREF NBIAS PRESET ENB
X1 vx vdet cap_cmim w=12u l=12u m=20
X2 d1 vx tail AVSS sg13_lv_nmos w=8u l=1u
X3 d2 vp tail AVSS sg13_lv_nmos w=8u l=1u
.ends wur_amp
"""


def test_the_listening_copy_exposes_vdet_and_vctrl_and_takes_the_aided_amplifier():
    out = noise.afe_copy(AFE, "wur_afe_nz", True).splitlines()
    assert out[0] == ".subckt wur_afe_nz AVDD AVSS RFIN PD PRESET TAP[4] TAP[3] TAP[2] TAP[1] TAP[0] VDET VCTRL"
    assert "xamp AVDD AVSS VDET VCTRL VREF NBIAS PRESET PD wur_amp_nz" in out
    assert any(l.endswith("wur_osc") for l in out)
    assert "cw_vctrl VCTRL AVSS 10f" in out and out[-1] == ".ends wur_afe_nz"


def test_the_step_copy_drops_amplifier_and_oscillator_and_loads_vdet_with_c_in():
    out = noise.afe_copy(AFE, "wur_afe_det", False).splitlines()
    assert not any(l.endswith(("wur_amp", "wur_osc", "wur_amp_nz")) for l in out)
    assert "xcin VDET AVSS cap_cmim w=12e-6 l=12e-6 m=20" in out
    assert "cw_vdet VDET AVSS 4f" in out and "cw_iosc IOSC AVSS 30f" in out   # IOSC still has the bias
    assert not any(l.startswith("cw_vctrl") for l in out)                      # nothing drives VCTRL


def test_the_project_front_end_copies():
    text = open(os.path.join(ROOT, "spice", "wur_afe.spice")).read()
    assert "wur_amp_nz" in noise.afe_copy(text, "wur_afe_nz", True)
    assert "xcin VDET" in noise.afe_copy(text, "wur_afe_det", False)


def test_the_dc_aid_joins_vx_to_vctrl_and_vp_to_vref():
    out = noise.amp_with_aid(DET).splitlines()
    assert out[0] == ".subckt wur_amp_nz AVDD AVSS VDET VCTRL VREF NBIAS PRESET ENB"
    assert "LDCAID1 VX VCTRL 1e15" in out and "LDCAID2 VP VREF 1e15" in out
    with pytest.raises(MeasureError):
        noise.amp_with_aid(DET.replace(" vp ", " vq "))            # no VP: the aid has nothing to hold


def test_the_detector_devices_are_grouped_by_connection():
    g = noise.det_groups(DET)
    assert g == {"x2": "sinks", "x5": "sinks", "x17": "followers", "x41": "followers", "x18": "detother",
                 "x38": "detother", "x14": "detother", "x55": "gateres", "x13": "gateres"}
    assert noise.group_of("xafe.xdet.x17", g) == "followers"
    assert noise.group_of("xafe.xbias.xmpb", g) == "bias"
    assert noise.group_of("xafe.xamp.x2", g) == "amp"
    assert noise.group_of("xcoil", g) == "other"
    with pytest.raises(MeasureError):
        noise.group_of("xafe.xdet.x99", g)                         # a device the netlist does not hold


def test_rhigh_gate_resistors_in_sections_are_the_gate_resistors():
    det = DET.replace("X55 EN g1 AVSS rppd l=190u w=0.5u",
                      "X55 EN j1 AVSS rhigh l=10u w=0.5u\nX56 j1 g1 AVSS rhigh l=20u w=0.5u")
    det = det.replace("rppd", "rhigh")
    g = noise.det_groups(det)
    assert [n for n, v in sorted(g.items()) if v == "gateres"] == ["x13", "x55", "x56"]
    assert g["x17"] == "followers" and g["x2"] == "sinks"


def test_degeneration_chains_count_with_the_sinks_and_gate_chains_with_the_gate_resistors():
    det = DET.replace("X2 AVSS IDET1 vs1 AVSS sg13_lv_nmos w=4u l=4u m=4",
                      "X2 s2 IDET1 vs1 AVSS sg13_lv_nmos w=4u l=4u m=4\n"
                      "X60 s2 k1 AVSS rhigh l=10u w=0.5u\nX61 k1 AVSS AVSS rhigh l=60u w=0.5u")
    det = det.replace("X55 EN g1 AVSS rppd l=190u w=0.5u",
                      "X55 EN j1 AVSS rhigh l=10u w=0.5u\nX56 j1 g1 AVSS rhigh l=20u w=0.5u")
    det = det.replace("rppd", "rhigh")
    g = noise.det_groups(det)
    assert [n for n, v in sorted(g.items()) if v == "gateres"] == ["x13", "x55", "x56"]
    assert g["x60"] == "sinks" and g["x61"] == "sinks" and g["x2"] == "sinks"


def test_a_detector_without_followers_or_resistors_fails():
    with pytest.raises(MeasureError):
        noise.det_groups(DET.replace("RFIN cap_cmim", "AVSS cap_cmim"))    # no gate takes RF
    with pytest.raises(MeasureError):
        noise.det_groups(DET.replace("rppd", "rsil"))
    with pytest.raises(MeasureError):
        noise.afe_copy(AFE.replace(".subckt wur_afe ", ".subckt other "), "x", True)
