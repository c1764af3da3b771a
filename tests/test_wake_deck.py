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
                                  "tran 50n 112u 1u 2n", "tran 2n 112u"])
def test_a_deck_stepping_otherwise_fails(line):
    with pytest.raises(MeasureError):
        wake.check_tran(".control\n%s\n.endc\n" % line)


def test_no_or_two_tran_lines_fail():
    with pytest.raises(MeasureError):
        wake.check_tran(".control\nop\n.endc\n")
    with pytest.raises(MeasureError):
        wake.check_tran(".control\ntran 50n 112u 0 2n\ntran 50n 112u 0 2n\n.endc\n")


LTE = ".control\nset nostepsizelimit\nstop when time = {t}\ntran {tran}\nunset nostepsizelimit\nresume\n.endc\n"


def test_truncation_test_alone_only_before_the_windows():
    wake.check_tran(LTE.format(t="95u", tran="2n 112u"))
    wake.check_tran(LTE.format(t="60e-6", tran="2n 112u"))
    for bad in (LTE.format(t="96u", tran="2n 112u"),                   # past 95 us
                LTE.format(t="95u", tran="50n 112u"),                  # largest step 50 ns after the stop
                LTE.format(t="95u", tran="2n 112u 0 2n"),              # a largest step on the line: never off
                LTE.format(t="95u", tran="2n 112u").replace("unset nostepsizelimit\n", ""),   # never unset
                LTE.format(t="95u", tran="2n 112u").replace("resume\n", ""),                 # never resumed
                LTE.format(t="95u", tran="2n 112u").replace("unset nostepsizelimit\nresume", "resume\nunset nostepsizelimit"),
                LTE.format(t="9x5u", tran="2n 112u")):                 # not a number
        with pytest.raises(MeasureError):
            wake.check_tran(bad)


def test_spice_numbers():
    assert wake.spice_number("95u") == pytest.approx(95e-6)
    assert wake.spice_number("2n") == pytest.approx(2e-9)
    assert wake.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert wake.spice_number("3e-6") == pytest.approx(3e-6)


def test_kick_node_is_the_first_tap_port():
    net = ".subckt wur_osc AVDD AVSS VCTRL IOSC EN ENB TAP[4] TAP[3] TAP[2] TAP[1] TAP[0]\nXM1 a b c d n\n.ends\n"
    assert wake.kick_node(net) == "tap0"
    net = ".subckt wur_osc AVDD AVSS VCTRL IOSC EN ENB TAP[4] TAP[2]\nXM1 a b c d n\n.ends\n"
    assert wake.kick_node(net) == "tap2"


def test_kick_node_fails_without_a_tap_port():
    with pytest.raises(MeasureError):
        wake.kick_node(".subckt wur_osc AVDD AVSS VCTRL IOSC EN ENB RING0\nXM1 a b c d n\n.ends\n")
