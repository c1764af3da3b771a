"""The simulator's own work in a run: Newton iterations and time points, as ngspice counts them.

CPU seconds differ about twice between machines (a shared host gives each ngspice part of a core), so
the benches print beside cpu_s what ngspice itself did, which compares across machines (Amble-wake
design review, R23). Every deck ends its .control block with

    rusage totiter accept rejected > NAME.rusage

ngspice counts for the whole life of the circuit in that run (operating points and every analysis
together), so one such line at the end covers the run. It writes three lines:

    Total iterations = 2366
    Accepted timepoints = 1125
    Rejected timepoints = 0

newton_iters is the total (operating points included), accepted_points and rejected_points the
transient's time points (0 in a run with no transient). A command bench that runs several decks prints
their sum.
"""
from __future__ import annotations

import os
import re

from . import MeasureError

RUSAGE_LINE = "rusage totiter accept rejected"          # the .control line, before '> FILE'
KEYS = (("newton_iters", "Total iterations"),
        ("accepted_points", "Accepted timepoints"),
        ("rejected_points", "Rejected timepoints"))


def parse_rusage(text: str) -> dict[str, int]:
    """{newton_iters, accepted_points, rejected_points} from what `rusage totiter accept rejected`
    wrote; raises MeasureError if a line is missing, repeated or not a whole number."""
    out = {}
    for key, label in KEYS:
        found = re.findall(rf"^\s*{label}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"'{label} = N' appears {len(found)} times in the rusage output, not once")
        if not re.fullmatch(r"\d+", found[0]):
            raise MeasureError(f"'{label} = {found[0]}' is not a whole number")
        out[key] = int(found[0])
    if out["newton_iters"] < out["accepted_points"]:
        raise MeasureError("fewer Newton iterations (%d) than accepted time points (%d): not one run's counts"
                           % (out["newton_iters"], out["accepted_points"]))
    return out


def read_rusage(path: str) -> dict[str, int]:
    """parse_rusage of the file a deck wrote; raises MeasureError if it is missing."""
    try:
        text = open(path).read()
    except OSError as e:
        raise MeasureError(f"no rusage output from the simulator: {e}") from e
    return parse_rusage(text)


def total(counts: list[dict[str, int]]) -> dict[str, int]:
    """The sum over several runs; raises MeasureError for an empty list."""
    if not counts:
        raise MeasureError("no run's counts to add")
    return {key: sum(c[key] for c in counts) for key, _ in KEYS}


def figure_lines(counts: dict[str, int]) -> list[str]:
    """The 'name = number' lines a bench prints."""
    return [f"{key} = {counts[key]}" for key, _ in KEYS]


def control_line(name: str) -> str:
    """The .control line that writes a run's counts to NAME.rusage in its folder."""
    return f"{RUSAGE_LINE} > {name}.rusage"


def read_run(d: str, name: str) -> dict[str, int]:
    """The counts of the deck NAME run in folder d (control_line(NAME))."""
    return read_rusage(os.path.join(d, f"{name}.rusage"))


def with_control_line(deck: str, name: str) -> str:
    """The deck with control_line(name) as the last command of its .control block (before a 'quit'
    that ends it, else before '.endc'); unchanged if the deck already writes NAME.rusage. Raises
    MeasureError for a deck without one .control block."""
    line = control_line(name)
    lines = deck.splitlines()
    if any(ln.strip() == line for ln in lines):
        return deck
    ends = [i for i, ln in enumerate(lines) if ln.strip().lower() == ".endc"]
    starts = [i for i, ln in enumerate(lines) if ln.strip().lower() == ".control"]
    if len(ends) != 1 or len(starts) != 1 or starts[0] > ends[0]:
        raise MeasureError("the deck has %d .control and %d .endc lines, not one block" % (len(starts), len(ends)))
    at = ends[0]
    if lines[at - 1].strip().lower() == "quit":
        at -= 1
    return "\n".join(lines[:at] + [line] + lines[at:]) + "\n"
