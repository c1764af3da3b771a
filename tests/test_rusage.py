"""ngspice's own counts (wur/rusage.py): a known output gives known numbers; a missing or garbled line fails."""
import pytest

from wur import MeasureError
from wur.rusage import figure_lines, parse_rusage, read_rusage, total, with_control_line

# what `rusage totiter accept rejected > FILE` wrote after a transient (ngspice 45)
KNOWN = "Total iterations = 2366\n\nAccepted timepoints = 1125\n\nRejected timepoints = 7\n"


def test_known_output_gives_its_numbers():
    assert parse_rusage(KNOWN) == {"newton_iters": 2366, "accepted_points": 1125, "rejected_points": 7}
    # an operating point alone: no time points
    assert parse_rusage("Total iterations = 9\nAccepted timepoints = 0\nRejected timepoints = 0\n") == \
        {"newton_iters": 9, "accepted_points": 0, "rejected_points": 0}


def test_lines_are_not_swapped():
    # the counts follow their labels, not their order in the file
    swapped = "Accepted timepoints = 1125\nRejected timepoints = 7\nTotal iterations = 2366\n"
    assert parse_rusage(swapped) == parse_rusage(KNOWN)


@pytest.mark.parametrize("text", [
    "",                                                                     # nothing written
    KNOWN.replace("Accepted timepoints = 1125\n", ""),                      # a line missing
    KNOWN.replace("Total iterations = 2366", "Total iterations = 23x6"),    # garbled number
    KNOWN.replace("= 7", "= -7"),                                           # not a count
    KNOWN.replace("= 1125", "= 1.125e3"),                                   # not a whole number
    KNOWN + "Total iterations = 10\n",                                      # two runs in one file
    KNOWN.replace("2366", "1000"),                                          # fewer iterations than points
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(MeasureError):
        parse_rusage(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_rusage(str(tmp_path / "rx.rusage"))
    (tmp_path / "rx.rusage").write_text(KNOWN)
    assert read_rusage(str(tmp_path / "rx.rusage"))["accepted_points"] == 1125


def test_total_adds_runs_and_prints_names():
    a = parse_rusage(KNOWN)
    b = {"newton_iters": 9, "accepted_points": 0, "rejected_points": 0}
    assert total([a, b]) == {"newton_iters": 2375, "accepted_points": 1125, "rejected_points": 7}
    assert figure_lines(a) == ["newton_iters = 2366", "accepted_points = 1125", "rejected_points = 7"]
    with pytest.raises(MeasureError):
        total([])


def test_control_line_goes_before_quit_or_endc():
    deck = "* t\n.control\ntran 1n 1u\nquit\n.endc\n.end\n"
    out = with_control_line(deck, "wake_listen").splitlines()
    assert out[3:6] == ["rusage totiter accept rejected > wake_listen.rusage", "quit", ".endc"]
    out = with_control_line(deck.replace("quit\n", ""), "x").splitlines()
    assert out[3:5] == ["rusage totiter accept rejected > x.rusage", ".endc"]
    assert with_control_line("\n".join(out) + "\n", "x").count("rusage totiter") == 1   # already there
    with pytest.raises(MeasureError):
        with_control_line("* t\ntran 1n 1u\n.end\n", "x")                         # no .control block
