"""The step bench's copy of the front end with its series step source (benches/step.py)."""
import importlib.util
import os

import pytest

from wur import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("step_bench", os.path.join(ROOT, "benches", "step.py"))
step = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(step)

AFE = """* front end
.subckt wur_afe AVDD AVSS RFIN PD PRESET TAP[4] TAP[3] TAP[2] TAP[1] TAP[0]
xdet AVDD AVSS RFIN VDET IDET1 IDET2 EN PD wur_det
xamp AVDD AVSS VDET VCTRL VREF NBIAS PRESET EN wur_amp
cw_vdet VDET AVSS 4f
.ends wur_afe
"""


def test_the_source_sits_between_detector_and_amplifier():
    out = step.afe_with_step(AFE).splitlines()
    assert ".subckt wur_afe_step AVDD AVSS RFIN PD PRESET TAP[4] TAP[3] TAP[2] TAP[1] TAP[0]" in out
    assert "xamp AVDD AVSS VDET_AMP VCTRL VREF NBIAS PRESET EN wur_amp" in out
    assert "xdet AVDD AVSS RFIN VDET IDET1 IDET2 EN PD wur_det" in out          # the detector keeps VDET
    assert "cw_vdet VDET AVSS 4f" in out
    # + terminal on the amplifier's side: a positive step raises the amplifier's input
    src = [l for l in out if l.lower().startswith("vstep")]
    assert src == ["vstep VDET_AMP VDET pwl(0 0 {t_step} 0 {t_step + t_edge} {step_v})"]
    assert out.index(src[0]) == len(out) - 2 and out[-1] == ".ends wur_afe_step"


def test_the_project_front_end_takes_the_source():
    out = step.afe_with_step(open(os.path.join(ROOT, "spice", "wur_afe.spice")).read())
    assert out.count("VDET_AMP") == 2


@pytest.mark.parametrize("text", [
    AFE.replace("xamp", "xamp2"),                                       # no amplifier instance
    AFE.replace("VCTRL VREF", "VDET VREF"),                             # two terminals on VDET
    AFE.replace("RFIN VDET IDET1", "RFIN VOUT IDET1"),                  # the detector does not drive VDET
    AFE.replace(".subckt wur_afe ", ".subckt wur_fe "),                 # not the front end
])
def test_a_front_end_wired_otherwise_fails(text):
    with pytest.raises(MeasureError):
        step.afe_with_step(text)
