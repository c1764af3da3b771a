"""The wake bench's check that its wake deck steps like its listen deck."""
import importlib.util
import os

import pytest

from wur import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("wake_bench", os.path.join(ROOT, "benches", "wake.py"))
wake = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(wake)


def test_the_project_wake_deck_passes():
    wake.check_tran(open(os.path.join(ROOT, "benches", "wake.sp")).read())


@pytest.mark.parametrize("line", ["tran 50n 112u", "tran 50n 112u 0 20n", "tran 5n 112u 0 2n",
                                  "tran 50n 112u 1u 2n"])
def test_a_deck_stepping_otherwise_fails(line):
    with pytest.raises(MeasureError):
        wake.check_tran(".control\n%s\n.endc\n" % line)


def test_no_or_two_tran_lines_fail():
    with pytest.raises(MeasureError):
        wake.check_tran(".control\nop\n.endc\n")
    with pytest.raises(MeasureError):
        wake.check_tran(".control\ntran 50n 112u 0 2n\ntran 50n 112u 0 2n\n.endc\n")


def test_kick_node_is_the_first_tap_port():
    net = ".subckt wur_osc AVDD AVSS VCTRL IOSC EN ENB TAP[4] TAP[3] TAP[2] TAP[1] TAP[0]\nXM1 a b c d n\n.ends\n"
    assert wake.kick_node(net) == "tap0"
    net = ".subckt wur_osc AVDD AVSS VCTRL IOSC EN ENB TAP[4] TAP[2]\nXM1 a b c d n\n.ends\n"
    assert wake.kick_node(net) == "tap2"


def test_kick_node_fails_without_a_tap_port():
    with pytest.raises(MeasureError):
        wake.kick_node(".subckt wur_osc AVDD AVSS VCTRL IOSC EN ENB RING0\nXM1 a b c d n\n.ends\n")
