#!/usr/bin/env python3
"""wake: the whole receiver waking with the carrier off, and the same receiver in its settled listening state.

Command bench (cells wur_bias, wur_det, wur_amp, wur_osc). From the project root, with SIGNOFF_HEADER
(models, options, temperature, params vdd and dvdd), SIGNOFF_NETLIST (the leaf cells' .subckt netlists)
and SIGNOFF_DIR. Every deck is the whole receiver of benches/receiver.inc on transistors: coil, RF pad,
wur_afe (the four leaf cells), wur_xing (kit stdcells at the crossings). Three kinds of ngspice run:

1. dc (three operating points, no transient): the listening state's DC solution. PRESET high first,
   then PRESET low from the preset point (.nodeset of every node, as the chip leaves preset), then
   the same again at reltol 3e-4 from the listening point (the VCTRL spread between the last two is
   printed as the point's precision). The amplifier's virtual ground VX and its + input VP are held
   only by pseudo-resistors carrying fA to pA, below the solver's current tolerance; a copy of
   wur_amp with 0.1 TOhm from VX to VCTRL and from VP to VREF (DC_AID) defines the point (10 pS against
   about 60 pS of pseudo-resistor at tt). The aid is in these runs only.
2. listen (15 us): the receiver as it is (no aid), PD and PRESET low from bench sources through 50 ohm
   into the kit buffers, started at that point: .nodeset of every node, .ic of VX and VP (the
   charges the pseudo-resistors settle to after milliseconds) and of one ring node at 0 (a 5-stage
   ring has no stable DC point: the kick starts it). No XSPICE device: the logic does not run.
3. wake (benches/wake.sp, 112 us): supplies ramp with PD high, PD falls at 5 us, the logic (RTL in
   Icarus through d_cosim) holds PRESET for 40 reference cycles and raises READY at 100.

Both transient decks run on the header's step control (trapezoidal, reltol 1e-3, trtol 1; ngspice
forces trtol 1 in a deck with XSPICE devices, so the two decks match) and the same largest step where
the ring's frequency is read (2 ns: within 0.12% of a 0.5-ns run at slow_cold); the wake deck runs on
the truncation test alone until 95 us, before its windows (check_tran). The
ring's frequency is read the same way in both: TAP0's rising edges at AVDD/2, a line fit of edge time
against edge index over 10 us.
Prints: bias_settle_us, preset_release_us, f100_mhz, f_settled_mhz, osc_error_pct (only where the
listening point is reproducible to SPREAD_MAX_MV; else undecided_error_pct and the reason), listen_drift_pct
(the listen run's frequency, second half of the fit window against the first: the solver's timing
noise), vctrl_listen_drift_mv (the same for VCTRL: the listen run fails past 0.01 mV), vctrl_preset_mv, vctrl_release_mv, vctrl_100_mv, vctrl_settled_mv, vctrl_dc_mv, vctrl_dc_spread_mv,
vref_mv, power_uw, cpu_dc_s, cpu_listen_s, cpu_wake_s, cpu_s (all ngspice runs), newton_iters,
accepted_points and rejected_points (ngspice's own counts, the sum of all runs: wur/rusage.py), and
what it simulated.
Exits non-zero when a simulation or a measurement fails.
"""
import os
import re
import resource
import sys

sys.path.insert(0, os.getcwd())
import numpy as np  # noqa: E402

from wur import MeasureError  # noqa: E402
from wur.netlist import bench_env_or_exit, op_fell_back, put_kit_spiceinit, run_ngspice  # noqa: E402
from wur.packet import PD_FALL_S  # noqa: E402
from wur.post import mos_count, netlist_kind  # noqa: E402
from wur.raw import read_raw, vector  # noqa: E402
from wur.rusage import figure_lines, read_run, total, with_control_line  # noqa: E402
from wur.wave import (crossings, drift_pct, error_pct, levels_around, line_fit_frequency,  # noqa: E402
                      mean_between, settle_time, settled_error, single_crossing)

CELLS = ("wur_bias", "wur_det", "wur_amp", "wur_osc")
AMP, OSC = "wur_amp", "wur_osc"
AMP_PATH = "xafe.xamp"                               # instance path in benches/receiver.inc and wur_afe
VCTRL, VREF = "xafe.vctrl", "xafe.vref"
HELD = ("VX", "VP")                                  # wur_amp's nets held only by pseudo-resistors
DC_AID = [("RDCAID1", "VX", "VCTRL"), ("RDCAID2", "VP", "VREF")]
R_AID = "1e11"
REFINE = "reltol=3e-4"                               # the third operating point's tolerance (1e-4 fails at slow_cold)
TSTEP = "50n"                                        # print step of both transient decks, as wake.sp
TMAX = "2n"                                          # largest time step of both decks, as wake.sp: the
# ring's slow edges let the truncation test take steps that read its frequency up to 8% off (slow_cold,
# listen deck); at 2 ns it reads within 0.12% of a 0.5-ns run (doc/design_notes.md, whole receiver 11)
LTE_UNTIL = 95e-6                                    # the wake deck may run on the truncation test alone
# (no largest step) until here, 5 us before its first window read at the largest step (F100)
LISTEN_STOP = 15.2e-6                                # past the fit window, whose end must lie inside the run
FIT = (5e-6, 15e-6)                                  # listen: fit window, after the ring has started
F100 = (95e-6, 105e-6)                               # wake: after the pin's fall
POWER = (100e-6, 107e-6)                             # wake: after the pin's fall
PRESET_WIN = (-5e-6, -0.5e-6)                        # VCTRL during preset, from the release
RELEASE_WIN = (3e-6, 8e-6)                           # VCTRL right after the release (amplifier settled)
VCTRL_DRIFT_MAX_MV = 0.01                            # listen: VCTRL's halves of the fit window may differ by
                                                     # this (0.03% of frequency at 3 %/mV): the settled test
LATCH_MV = 50.0                                      # listening point: |VCTRL - VREF| beyond this is latched
# the settled reference decides the row only when its DC point is reproducible: the VCTRL spread
# between the operating points at two tolerances, times the ring's gain (at most 3 %/mV by the plan's
# budget), must stay under a third of the 2% row; past 0.2 mV the figure is printed as undecided
SPREAD_MAX_MV = 0.2
IC_TOL_V = 10e-6                                     # listen: VX, VP at t = 0 must equal the .ic values


def die(msg):
    print("wake: error: " + msg, file=sys.stderr)
    sys.exit(1)


def expand(path, root, seen=()):
    """Deck text with $ROOT replaced by the project root and every `.include $ROOT/...` inlined (the
    d_cosim model names the logic's file inside a string, where ngspice expands nothing)."""
    if path in seen:
        raise MeasureError("include loop at %s" % path)
    try:
        text = open(path).read()
    except OSError as e:
        raise MeasureError("can't read %s: %s" % (path, e)) from e
    out = []
    for line in text.splitlines():
        m = re.match(r"\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.I)
        if m:
            out.append("* ---- %s" % m.group(1))
            out.append(expand(os.path.join(root, m.group(1)), root, seen + (path,)))
        else:
            out.append(line.replace("$ROOT", root))
    return "\n".join(out)


def subckt_span(lines, cell):
    """Index of the .subckt line of cell and of its .ends line."""
    start = None
    for i, line in enumerate(lines):
        tok = line.split()
        if not tok:
            continue
        if start is None and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == cell:
            start = i
        elif start is not None and tok[0].lower() == ".ends":
            return start, i
    raise MeasureError("cell %s is not in the netlist" % cell)


def nets_of(lines):
    """Node names (upper case) of the instance lines in lines (continuations joined)."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    nets = set()
    for line in joined:
        tok = line.split()
        if not tok or tok[0][0] in "*.":
            continue
        kind = tok[0][0].upper()
        if kind == "X":
            end = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
            nets.update(t.upper() for t in tok[1:end - 1])
        elif kind in "MRCLVID":
            nets.update(t.upper() for t in tok[1:5 if kind == "M" else 3])
    return nets


def aided_netlist(text):
    """The netlist with DC_AID added inside wur_amp."""
    lines = text.splitlines()
    start, end = subckt_span(lines, AMP)
    nets = nets_of(lines[start + 1:end]) | {t.upper() for t in lines[start].split()[2:] if "=" not in t}
    for _, a, b in DC_AID:
        for n in (a, b):
            if n.upper() not in nets:
                raise MeasureError("net %s (for the DC aid) is not in %s" % (n, AMP))
    aid = ["* DC aid of the listening-point runs only (benches/wake.py)"]
    aid += ["%s %s %s %s" % (name, a, b, R_AID) for name, a, b in DC_AID]
    return "\n".join(lines[:end] + aid + lines[end:]) + "\n"


def spice_number(word):
    """A SPICE number with its scale suffix (95u, 2n, 1e-6); raises MeasureError if it is not one."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", word.lower())
    if not m:
        raise MeasureError("'%s' is not a number" % word)
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
             "t": 1e12, None: 1.0}[m.group(2)]
    return float(m.group(1)) * scale


def check_tran(deck):
    """The wake deck must step as the listen deck (largest step TMAX) wherever it is read: either
    'tran TSTEP <stop> 0 TMAX' throughout, or 'tran TMAX <stop>' (no largest step on the line, so ngspice
    takes tstep, TMAX) with the variable nostepsizelimit set before it (the truncation test alone) and
    unset at one 'stop when time = T' no later than LTE_UNTIL, before the first window read."""
    lines = [l.split() for l in deck.splitlines() if l.split()]
    trans = [i for i, tok in enumerate(lines) if tok[0] == "tran"]
    if len(trans) != 1:
        raise MeasureError("benches/wake.sp holds %d tran lines, not one" % len(trans))
    tok = lines[trans[0]]
    sets = [i for i, t in enumerate(lines) if t[:2] == ["set", "nostepsizelimit"]]
    if not sets:
        if len(tok) != 5 or tok[1] != TSTEP or tok[3] != "0" or tok[4] != TMAX:
            raise MeasureError("benches/wake.sp runs '%s', not 'tran %s <stop> 0 %s' as the listen deck"
                               % (" ".join(tok), TSTEP, TMAX))
        return
    if len(tok) != 3 or tok[1] != TMAX:
        raise MeasureError("benches/wake.sp sets nostepsizelimit and runs '%s', not 'tran %s <stop>'"
                           % (" ".join(tok), TMAX))
    stops = [t for t in lines if t[:3] == ["stop", "when", "time"]]
    after = [" ".join(t) for t in lines[trans[0] + 1:]]
    if (len(sets) != 1 or sets[0] > trans[0] or len(stops) != 1 or len(stops[0]) != 5 or stops[0][3] != "="
            or "unset nostepsizelimit" not in after or "resume" not in after
            or after.index("unset nostepsizelimit") > after.index("resume")):
        raise MeasureError("benches/wake.sp must set nostepsizelimit before its tran line, stop once "
                           "('stop when time = T') and unset it before it resumes")
    if spice_number(stops[0][4]) > LTE_UNTIL:
        raise MeasureError("benches/wake.sp keeps the truncation test alone until %s, past %g us"
                           % (stops[0][4], LTE_UNTIL * 1e6))


def kick_node(text):
    """The ring node that the listen deck starts at 0: wur_osc's lowest-numbered tap (its ring nodes are
    its TAP ports), named as benches/receiver.inc names the tap nets (tapN)."""
    lines = text.splitlines()
    start, _ = subckt_span(lines, OSC)
    ports = [re.fullmatch(r"TAP\[(\d+)\]", t.upper()) for t in lines[start].split()[2:]]
    taps = sorted(int(m.group(1)) for m in ports if m)
    if not taps:
        raise MeasureError("no TAP[n] port of %s to start the ring from" % OSC)
    return "tap%d" % taps[0]


def receiver_deck(title, hdr, net, receiver, preset, extra, control):
    """A whole-receiver deck with the supplies at their value from t = 0, PD low, PRESET at preset."""
    lines = ["* wake %s: %s" % (title.split()[0], title), ".include %s" % hdr, ".include %s" % net,
             receiver,
             "* supplies at their value from t = 0 (receiver.inc ramps from these to vdd and dvdd)",
             ".param vdd_start = {vdd}", ".param dvdd_start = {dvdd}",
             "* no carrier: the antenna's 50 ohm at the coil",
             "rsrc 0 ant 50",
             "* the power-down pin low and the logic's PRESET output held by bench sources, 50 ohm each",
             "vpd pd_src 0 0", "rpd pd_src pd_pin 50",
             "vpre pre_src 0 %s" % preset, "rpre pre_src preset_l 50"]
    lines += extra + [".control", "set num_threads=1"] + control + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


COUNTS = []                                          # ngspice's own counts of every run (wur/rusage.py)


def run(d, name, text):
    """Write and run one deck in d; return its CPU seconds and keep its ngspice counts in COUNTS. Any
    ngspice error ends the bench."""
    path = os.path.join(d, name + ".sp")
    try:
        text = with_control_line(text, name)
    except MeasureError as e:
        die("%s: %s" % (name, e))
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(d, name + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        logtext = run_ngspice(path)
    except MeasureError as e:
        die("%s: %s" % (name, e))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if name.startswith("wake_dc") and op_fell_back(logtext):
        die("%s: no DC operating point (gmin and source stepping failed; the pseudo-transient fallback "
            "is not a solution), see %s" % (name, log))
    try:
        COUNTS.append(read_run(d, name))
    except MeasureError as e:
        die("%s: %s" % (name, e))
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def node_values(raw):
    """{node: voltage} of an operating point written with `write FILE all` (device-internal nodes left out)."""
    vals = {}
    for k, v in raw.items():
        if k.startswith("v(") and k.endswith(")") and "#" not in k:
            vals[k[2:-1]] = float(np.real(v[0]))
    if not vals:
        raise MeasureError("the operating point holds no node voltages")
    return vals


def nodeset_line(vals, skip=()):
    return ".nodeset " + " ".join("v(%s)=%.12g" % (n, x) for n, x in sorted(vals.items()) if n not in skip)


def op_point(d, raw_name):
    vals = node_values(read_raw(os.path.join(d, raw_name)))
    for n in [VCTRL, VREF] + ["%s.%s" % (AMP_PATH, h.lower()) for h in HELD]:
        if n not in vals:
            raise MeasureError("node %s is not in the operating point %s" % (n, raw_name))
    return vals


def tap_edges(vecs):
    t = vector(vecs, "time")
    vdd = float(np.median(vector(vecs, "v(avdd)")))
    return crossings(t, vector(vecs, "v(tap0)"), vdd / 2, rising=True)


def listening_point(d, hdr, net_aid, receiver):
    """The three operating points; returns (listening point, VCTRL spread between the last two, cpu)."""
    cpu = 0.0
    cpu += run(d, "wake_dc_preset", receiver_deck(
        "dc_preset operating point with PRESET high (DC aid in wur_amp)", hdr, net_aid, receiver,
        "{dvdd}", [], ["op", "write dc_preset.raw all"]))
    pre = op_point(d, "dc_preset.raw")
    cpu += run(d, "wake_dc_listen", receiver_deck(
        "dc_listen operating point with PRESET low, searched from the preset point (DC aid in wur_amp)",
        hdr, net_aid, receiver, "0", [nodeset_line(pre)], ["op", "write dc_listen.raw all"]))
    first = op_point(d, "dc_listen.raw")
    cpu += run(d, "wake_dc_refine", receiver_deck(
        "dc_refine listening point again at %s, searched from the first (DC aid in wur_amp)" % REFINE,
        hdr, net_aid, receiver, "0", [nodeset_line(first)], ["option %s" % REFINE, "op",
                                                            "write dc_refine.raw all"]))
    ref = op_point(d, "dc_refine.raw")
    for name, p in (("first", first), ("refined", ref)):
        off = (p[VCTRL] - p[VREF]) * 1e3
        if abs(off) > LATCH_MV:
            raise MeasureError("the %s listening point has VCTRL - VREF = %.1f mV: a latched state, not "
                               "the listening state" % (name, off))
    return ref, abs(ref[VCTRL] - first[VCTRL]), cpu


def main():
    hdr, net, d = bench_env_or_exit("wake")
    root = os.getcwd()
    if not os.path.isfile(os.path.join(root, "build/rtl/wur_logic_cosim.vvp")):
        die("build/rtl/wur_logic_cosim.vvp is missing (make rtl)")
    try:
        text = open(net).read()
        kinds = netlist_kind(text, os.path.join(root, "build", "xschem"))
        net_aid = os.path.join(d, "cells_dc_aid.spice")
        with open(net_aid, "w") as f:
            f.write("* the leaf cells of %s, with the listening point's DC aid in %s\n" % (os.path.basename(net), AMP))
            f.write(aided_netlist(text))
        kick = kick_node(text)
        receiver = expand(os.path.join(root, "benches/receiver.inc"), root)
        wake_text = expand(os.path.join(root, "benches/wake.sp"), root)
        check_tran(wake_text)
    except (OSError, MeasureError) as e:
        die(str(e))
    try:
        put_kit_spiceinit(d)
    except MeasureError as e:
        die(str(e))

    # 1. the listening point (DC aid), 2. the receiver started there
    try:
        point, spread, cpu_dc = listening_point(d, hdr, net_aid, receiver)
    except MeasureError as e:
        die("listening point: %s" % e)
    held = {"%s.%s" % (AMP_PATH, h.lower()): point["%s.%s" % (AMP_PATH, h.lower())] for h in HELD}
    ics = ".ic " + " ".join("v(%s)=%.12g" % kv for kv in sorted(held.items())) + " v(%s)=0" % kick
    saves = "v(tap0) v(avdd) v(%s) v(%s) %s" % (VCTRL, VREF, " ".join("v(%s)" % n for n in sorted(held)))
    cpu_listen = run(d, "wake_listen", receiver_deck(
        "listen whole receiver started at its settled listening point, PRESET and PD low, ring kicked at %s"
        % kick, hdr, net, receiver, "0",
        [nodeset_line(point, skip=set(held) | {kick}), ics, ".save " + saves],
        ["tran %s %g 0 %s" % (TSTEP, LISTEN_STOP, TMAX), "write listen.raw " + saves]))
    try:
        lis = read_raw(os.path.join(d, "listen.raw"))
        tl = vector(lis, "time")
        for n, x in held.items():
            if abs(vector(lis, "v(%s)" % n)[0] - x) > IC_TOL_V:
                raise MeasureError("%s starts at %.6f V, not at its .ic %.6f V" % (n, vector(lis, "v(%s)" % n)[0], x))
        e_l = tap_edges(lis)
        f_set = line_fit_frequency(e_l, *FIT)
        # the ring's frequency in two halves of the window differs by the solver's timing noise (about
        # 0.7% at slow_cold): printed, not judged; the state is judged settled by VCTRL, which sets it
        drift = drift_pct(e_l, *FIT)
        vcl = vector(lis, "v(%s)" % VCTRL)
        v_set = mean_between(tl, vcl, *FIT)
        mid = 0.5 * (FIT[0] + FIT[1])
        v_drift = mean_between(tl, vcl, mid, FIT[1]) - mean_between(tl, vcl, FIT[0], mid)
        if abs(v_drift) * 1e3 > VCTRL_DRIFT_MAX_MV:
            raise MeasureError("VCTRL moves %.4f mV between the halves of %g..%g us (at most %g mV): not settled"
                               % (v_drift * 1e3, FIT[0] * 1e6, FIT[1] * 1e6, VCTRL_DRIFT_MAX_MV))
    except MeasureError as e:
        die("listen: %s" % e)

    # 3. the wake run
    wake_deck = wake_text.splitlines()
    wake_deck = "\n".join(wake_deck[:1] + [".include %s" % hdr, ".include %s" % net] + wake_deck[1:]) + "\n"
    cpu_wake = run(d, "wake", wake_deck)
    try:
        wk = read_raw(os.path.join(d, "wake.raw"))
        t = vector(wk, "time")
        vr = vector(wk, "v(xafe.xbias.vr)")
        settle = settle_time(t, vr, PD_FALL_S, t[-1] - 10e-6, 0.01)
        dvdd = float(np.median(vector(wk, "v(dvdd)")))
        rel = single_crossing(t, vector(wk, "v(preset)"), dvdd / 2, False, PD_FALL_S, PD_FALL_S + F100[0])
        f100 = line_fit_frequency(tap_edges(wk), PD_FALL_S + F100[0], PD_FALL_S + F100[1])
        vc = vector(wk, "v(%s)" % VCTRL)
        v_pre, v_rel = levels_around(t, vc, rel, PRESET_WIN, RELEASE_WIN)
        v_100 = mean_between(t, vc, PD_FALL_S + F100[0], PD_FALL_S + F100[1])
        vref = mean_between(t, vector(wk, "v(%s)" % VREF), PD_FALL_S + F100[0], PD_FALL_S + F100[1])
        power = mean_between(t, vector(wk, "p_avdd"), PD_FALL_S + POWER[0], PD_FALL_S + POWER[1])
        err = error_pct(f100, f_set)
    except MeasureError as e:
        die("wake: %s" % e)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("simulated: the whole receiver on transistors (coil, RF pad, wur_afe, kit stdcells at the crossings); "
          + ", ".join("%s %s" % kv for kv in kinds.items())
          + "; the logic as RTL in Icarus in the wake run only; listen run without XSPICE")
    print("dc_aid: %s ohm from %s in the operating-point runs only; the listen run starts from that point "
          "with .ic on %s and on %s" % (R_AID, ", ".join("%s-%s" % (a, b) for _, a, b in DC_AID),
                                        ", ".join(sorted(held)), kick))
    try:
        stdcells = open(os.path.join(os.environ.get("PDK_ROOT", ""),
                                     "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")).read()
        n_mos = mos_count(text + "\n" + stdcells + "\n" + wake_text)
    except (OSError, MeasureError) as e:
        die("transistor count: %s" % e)
    print("mos_count = %d" % n_mos)
    print("bias_settle_us = %.4f" % (settle * 1e6))
    print("preset_release_us = %.4f" % ((rel - PD_FALL_S) * 1e6))
    print("f100_mhz = %.5f" % (f100 / 1e6))
    print("f_settled_mhz = %.5f" % (f_set / 1e6))
    try:
        err_name, err = settled_error(err, spread * 1e3, SPREAD_MAX_MV)
    except MeasureError as e:
        die("settled reference: %s" % e)
    if err_name == "osc_error_pct":
        print("osc_error_pct = %.4f" % err)
    else:
        print("osc_error_pct: not decided: the listening point's VCTRL moves %.3f mV between its two "
              "tolerances (at most %g mV), about %.1f%% of frequency at 2.5 %%/mV; undecided_error_pct "
              "is the figure against that point" % (spread * 1e3, SPREAD_MAX_MV, spread * 1e3 * 2.5))
        print("undecided_error_pct = %.4f" % err)
    print("listen_drift_pct = %.4f" % drift)
    print("vctrl_listen_drift_mv = %.5f" % (v_drift * 1e3))
    print("vctrl_preset_mv = %.4f" % (v_pre * 1e3))
    print("vctrl_release_mv = %.4f" % (v_rel * 1e3))
    print("vctrl_100_mv = %.4f" % (v_100 * 1e3))
    print("vctrl_settled_mv = %.4f" % (v_set * 1e3))
    print("vctrl_dc_mv = %.4f" % (point[VCTRL] * 1e3))
    print("vctrl_dc_spread_mv = %.4f" % (spread * 1e3))
    print("vref_mv = %.4f" % (vref * 1e3))
    print("power_uw = %.4f" % (power * 1e6))
    print("cpu_dc_s = %.2f" % cpu_dc)
    print("cpu_listen_s = %.2f" % cpu_listen)
    print("cpu_wake_s = %.2f" % cpu_wake)
    print("cpu_s = %.2f" % (cpu.ru_utime + cpu.ru_stime))
    print("rusage: the sum of the %d ngspice runs (operating points, listen, wake)" % len(COUNTS))
    for line in figure_lines(total(COUNTS)):
        print(line)


if __name__ == "__main__":
    main()
