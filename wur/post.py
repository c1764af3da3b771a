"""Figures of the whole-receiver benches, computed from what a deck wrote in $SIGNOFF_DIR.

The deck itself prints its CPU time (cpu_s).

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
from .packet import CHIP_S, CHIPS, PD_FALL_S, chip_starts
from .raw import read_raw, vector
from .wave import (chip_frequencies, chips_ok, crossings, decode_chips, error_pct,
                   line_fit_frequency, mean_between, settle_time, shift_pct)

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


def _report_source(d: str) -> None:
    """Print what the run simulated, from the cells' netlist that signoff gave it."""
    path = os.path.join(d, "cells.spice")
    try:
        text = open(path).read()
    except OSError as e:
        raise MeasureError(f"can't read the simulated cells {path}: {e}") from e
    kinds = netlist_kind(text, os.path.join("build", "xschem"))
    print("simulated: transistors; " + ", ".join(f"{c} {k}" for c, k in kinds.items()))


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


def wake_figures(wake) -> None:
    """Figures of the wake bench (benches/wake.sp).

    bias_settle_us: the beta multiplier's current, read as the voltage on its rppd (net VR), within 1%
    of its final value (the mean over the run's last 10 us), counted from the power-down pin's fall.
    f100_mhz: TAP0's frequency over 95-105 us after the fall, by a line fit of edge time against edge
    index. osc_error_pct needs the settled frequency, which no bench gives yet, so it is not printed.
    power_uw: mean AVDD power over 100-107 us after the fall (listening, carrier off, PRESET released).
    """
    t = vector(wake, "time")
    vr = vector(wake, "v(xafe.xbias.vr)")
    print(f"bias_settle_us = {settle_time(t, vr, PD_FALL_S, t[-1] - 10e-6, 0.01) * 1e6:.4f}")
    f100 = line_fit_frequency(_tap_edges(wake), PD_FALL_S + 95e-6, PD_FALL_S + 105e-6)
    print(f"f100_mhz = {f100 / 1e6:.5f}")
    print("osc_error_pct: not measured: the settled frequency needs the listening operating point, "
          "which ngspice does not reach for the whole receiver (doc/design_notes.md)")
    p = mean_between(t, vector(wake, "p_avdd"), PD_FALL_S + 100e-6, PD_FALL_S + 107e-6)
    print(f"power_uw = {p * 1e6:.4f}")


def post_wake(d: str) -> None:
    wake_figures(read_raw(os.path.join(d, "wake.raw")))


def post_pd(d: str) -> None:
    vecs = read_raw(os.path.join(d, "pd.raw"))
    t = vector(vecs, "time")
    i = vector(vecs, "i_avdd")
    print(f"idd_na = {mean_between(t, i, t[-1] - 20e-6, t[-1]) * 1e9:.4f}")


POSTS = {"rx": post_rx, "wake": post_wake, "pd": post_pd}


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
    except (MeasureError, OSError) as e:
        print(f"{argv[0]}: measurement failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
