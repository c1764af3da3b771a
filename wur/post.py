"""Figures of the whole-receiver benches, computed from what a deck wrote in $SIGNOFF_DIR.

The deck itself prints its CPU time (cpu_s); its .control block writes ngspice's own counts to
BENCH.rusage, printed here as newton_iters, accepted_points and rejected_points (wur/rusage.py).

Run by signoff after each deck (`post = "python3 -m wur.post BENCH"`); prints "name = number" lines
and a line saying what was simulated. Any figure that can't be measured ends the script with an
error, so the run fails instead of reporting a number that wasn't measured.
"""
from __future__ import annotations

import os
import re
import sys

import numpy as np

from . import MeasureError
from .netlist import logical_lines
from .packet import CHIP_S, CHIPS, PD_FALL_S, chip_starts
from .raw import read_raw, vector
from .rusage import figure_lines, read_run
from .wave import (chip_frequencies, chips_ok, crossings, decode_chips, mean_between, settle_time,
                   shift_pct)

CELLS = ("wur_bias", "wur_det", "wur_amp", "wur_osc")


def _subckt_body(text: str, cell: str) -> list[str] | None:
    m = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not m:
        return None
    lines = [ln.strip() for ln in m.group(1).splitlines()]
    return [ln for ln in lines if ln and not ln.startswith("*")]


def netlist_kind(cells_text: str, schematic_dir: str) -> dict[str, str]:
    """What each leaf cell is in the simulated netlist: 'schematic' where its devices equal the xschem
    netlist in schematic_dir, else 'not the schematic (extracted)'; raises if a cell is missing."""
    kinds = {}
    for cell in CELLS:
        body = _subckt_body(cells_text, cell)
        if body is None:
            raise MeasureError(f"cell {cell} is not in the simulated netlist")
        try:
            ref = _subckt_body(open(os.path.join(schematic_dir, f"{cell}.spice")).read(), cell)
        except OSError:
            ref = None
        kinds[cell] = "schematic" if ref == body else "not the schematic (extracted)"
    return kinds


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def mos_count(text: str) -> int:
    """MOS instances in the whole simulated netlist, reached from the top level through every
    subcircuit instance. An instance with m = N is one model evaluation a Newton iteration, so it
    counts once: the cost of a time point grows with this count. Raises if an instance names a
    subcircuit that the text does not define."""
    subckts: dict[str, list[list[str]]] = {}
    top: list[list[str]] = []
    cur = None
    for line in logical_lines(text):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt":
            cur = subckts.setdefault(tok[1].lower(), [])
        elif key == ".ends":
            cur = None
        elif key.startswith("x"):
            (top if cur is None else cur).append(tok)

    def count(instances: list[list[str]], depth: int) -> int:
        if depth > 20:
            raise MeasureError("subcircuits nest more than 20 deep")
        n = 0
        for tok in instances:
            names = [t.lower() for t in tok[1:] if "=" not in t]
            if not names:
                raise MeasureError(f"instance {tok[0]} names no subcircuit")
            model = names[-1]
            if model in MOS_MODELS:
                n += 1
            elif model in subckts:
                n += count(subckts[model], depth + 1)
            elif model.startswith(("rppd", "cap_cmim", "diode", "rhigh", "rsil")):
                continue
            else:
                raise MeasureError(f"instance {tok[0]} names {model}, which the netlist does not define")
        return n

    return count(top, 0)


def _report_source(d: str) -> None:
    """Print what the run simulated, from the cells' netlist that signoff gave it, and how many
    transistors the whole netlist holds (the deck with its cells and the stdcells it uses)."""
    path = os.path.join(d, "cells.spice")
    try:
        text = open(path).read()
        deck = open(os.path.join(d, "run.sp")).read()
    except OSError as e:
        raise MeasureError(f"can't read the simulated netlist in {d}: {e}") from e
    kinds = netlist_kind(text, os.path.join("build", "xschem"))
    print("simulated: transistors; " + ", ".join(f"{c} {k}" for c, k in kinds.items()))
    # the deck includes the kit's whole stdcell library and cells.spice; count only what it instantiates
    print(f"mos_count = {mos_count(deck.replace('.include cells.spice', text))}")


def _tap_edges(vecs, tap="v(tap0)", vdd_name="v(avdd)"):
    t = vector(vecs, "time")
    v = vector(vecs, tap)
    vdd = float(np.median(vector(vecs, vdd_name)))
    return crossings(t, v, vdd / 2, rising=True)


def post_rx(d: str) -> None:
    vecs = read_raw(os.path.join(d, "rx.raw"))
    t = vector(vecs, "time")
    dvdd = float(np.median(vector(vecs, "v(dvdd)")))
    decided = decode_chips(t, vector(vecs, "v(chip)"), vector(vecs, "v(chip_stb)"), dvdd / 2,
                           t_from=chip_starts()[0])
    print("chips_decided = " + str(len(decided)))
    print("chips_seen = " + "".join(str(b) for b in decided))
    print(f"chips_ok = {chips_ok(decided, CHIPS)}")
    edges = _tap_edges(vecs)
    # each chip's frequency from its last 6 us, after the detector and amplifier have moved
    freqs = chip_frequencies(edges, chip_starts(), CHIP_S, skip=3.5e-6, keep=6e-6)
    for i, f in enumerate(freqs):
        print(f"chip{i}_mhz = {f / 1e6:.5f}")
    print(f"shift_pct = {shift_pct(freqs, [c == 1 for c in CHIPS]):.4f}")


def bias_settle_us(vecs, final_s: float) -> float:
    """The beta multiplier's start-up: microseconds from the power-down pin's fall until its current,
    read as the voltage on its rppd (net VR), stays within 1% of its final value, the mean over the
    run's last final_s seconds."""
    t = vector(vecs, "time")
    vr = vector(vecs, "v(xafe.xbias.vr)")
    return settle_time(t, vr, PD_FALL_S, t[-1] - final_s, 0.01) * 1e6


def post_start(d: str) -> None:
    """The start bench (benches/start.sp) ends 20 us after the fall: its final value is the last 5 us."""
    print(f"bias_settle_us = {bias_settle_us(read_raw(os.path.join(d, 'start.raw')), 5e-6):.4f}")


def post_pd(d: str) -> None:
    vecs = read_raw(os.path.join(d, "pd.raw"))
    t = vector(vecs, "time")
    i = vector(vecs, "i_avdd")
    print(f"idd_na = {mean_between(t, i, t[-1] - 20e-6, t[-1]) * 1e9:.4f}")


POSTS = {"rx": post_rx, "start": post_start, "pd": post_pd}


def main(argv: list[str]) -> int:
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m wur.post {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    d = os.environ.get("SIGNOFF_DIR")
    if not d or not os.path.isdir(d):
        print("SIGNOFF_DIR is not set to a folder", file=sys.stderr)
        return 2
    try:
        _report_source(d)
        POSTS[argv[0]](d)
        for line in figure_lines(read_run(d, argv[0])):
            print(line)
    except (MeasureError, OSError) as e:
        print(f"{argv[0]}: measurement failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
