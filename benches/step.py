#!/usr/bin/env python3
"""step: the amplifier and oscillator answering a +1 mV step of the detector's output (design review R1).

Command bench (cells wur_bias, wur_det, wur_amp, wur_osc). From the project root, with SIGNOFF_HEADER
(models, options, temperature, params vdd and dvdd), SIGNOFF_NETLIST (the leaf cells' .subckt netlists)
and SIGNOFF_DIR. One ngspice run of the front end as every whole-receiver bench wires it: coil and RF
pad at RFIN with no carrier (50-ohm source), a copy of spice/wur_afe.spice (wire loads and all) with one
bench source in series between the detector's output VDET and the amplifier's input (net VDET_AMP), and
spice/wur_xing.spice (the kit's PD and PRESET buffers; each tap loaded by the first stdcell input of the
logic). The detector itself drives VDET with the RF off, so the step sees its output resistance. No
logic: PD low and PRESET from bench sources through 50 ohm into the kit buffers.

  t = 0        operating point with PRESET high (the amplifier in unity feedback, every node defined),
               one ring node started at 0 (.ic; a ring has no stable DC point)
  T_RELEASE    PRESET falls: the amplifier listens
  BEFORE       the ring's frequency and the levels before the step
  T_STEP       the series source steps by STEP_MV (2-ns edge)
  AFTER        the same after it, once amplifier and detector have settled

Step control as the header gives it (trapezoidal, reltol 1e-3, trtol 1) with the 2-ns largest step of
the decks that read the ring's frequency (rx, wake): `tran 50n STOP 0 2n`. Frequency: TAP0's rising
edges at AVDD/2, a line fit of edge time against edge index in each window (as wake.py).
Prints: step_shift_pct_per_mv (signed: + when the frequency rises for a rising VDET), f_before_mhz,
f_after_mhz, vctrl_step_mv, vdet_step_mv (the step reaching the amplifier's input), amp_gain (VCTRL step
over it), osc_gain_pct_per_mv (shift per mV of VCTRL), drift_before_pct (the ring's drift inside the
first window), vctrl_settle_mv (VCTRL's motion inside the second window), vctrl_before_mv, vref_mv,
mos_count, cpu_s, newton_iters, accepted_points and rejected_points (ngspice's own counts:
wur/rusage.py), and what it simulated. Exits non-zero when a simulation or a measurement fails, when
the step does not reach the amplifier or VCTRL has not settled.
"""
import os
import re
import resource
import sys

sys.path.insert(0, os.getcwd())
import numpy as np  # noqa: E402

from wur import MeasureError  # noqa: E402
from wur.netlist import (bench_env_or_exit, kit_stdcell_spice, logical_lines,  # noqa: E402
                         put_kit_spiceinit, run_ngspice)
from wur.post import mos_count, netlist_kind  # noqa: E402
from wur.raw import read_raw, vector  # noqa: E402
from wur.rusage import control_line, figure_lines, read_run  # noqa: E402
from wur.step import half_drift, level_step, step_shift  # noqa: E402
from wur.wave import crossings, drift_pct, mean_between  # noqa: E402

CELLS = ("wur_bias", "wur_det", "wur_amp", "wur_osc")
AFE = "spice/wur_afe.spice"
AMP_INST = "xamp"                        # wur_amp's instance in wur_afe
IN_NET, TAP_NET = "VDET", "VDET_AMP"     # the detector's output; the amplifier's input behind the source
STEP_MV = 1.0                            # design review R1: VDET stepped by +1 mV
T_RELEASE = 1e-6                         # PRESET falls (the operating point is the preset state)
T_STEP = 11e-6
EDGE = 2e-9                              # the step's and PRESET's edges
BEFORE = (4e-6, 11e-6)                   # 3 us after the release: the amplifier's loop settles in about 1 us
AFTER = (14e-6, 21e-6)                   # 3 us after the step: amplifier (about 0.2 us) and detector settle
STOP = 21.2e-6                           # past the last window, whose end must lie inside the run
TSTEP, TMAX = "50n", "2n"                # print step and largest step, as wake and rx
VDET_TOL = 0.05                          # the step at the amplifier's input within 5% of the source's
SETTLE_FRAC = 0.05                       # VCTRL's halves of AFTER within 5% of its step


def die(msg):
    print("step: error: " + msg, file=sys.stderr)
    sys.exit(1)


def afe_with_step(text):
    """spice/wur_afe.spice as subckt wur_afe_step: the amplifier's input node renamed TAP_NET and the
    bench source VSTEP from IN_NET (detector side) to TAP_NET, stepping by {step_v} at {t_step}."""
    out, n_sub, n_amp = [], 0, 0
    for line in logical_lines(text):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            out.append(line)
            continue
        key = tok[0].lower()
        if key == ".subckt" and len(tok) > 1 and tok[1].lower() == "wur_afe":
            tok[1] = "wur_afe_step"
            n_sub += 1
        elif key in (".ends",):
            tok = [".ends", "wur_afe_step"] if len(tok) > 1 else tok
            out.append("vstep %s %s pwl(0 0 {t_step} 0 {t_step + t_edge} {step_v})" % (TAP_NET, IN_NET))
        elif key == AMP_INST:
            hits = [i for i, t in enumerate(tok[1:-1], 1) if t.upper() == IN_NET]
            if len(hits) != 1:
                raise MeasureError("%s in %s has %d terminals on %s, not one" % (AMP_INST, AFE, len(hits), IN_NET))
            tok[hits[0]] = TAP_NET
            n_amp += 1
        out.append(" ".join(tok))
    if n_sub != 1 or n_amp != 1:
        raise MeasureError("%s: found %d subckt wur_afe and %d instance %s, need one each" % (AFE, n_sub, n_amp, AMP_INST))
    if not any(re.match(r"\s*x\S*\s.*\bwur_det\s*$", l, re.I) and IN_NET in l.upper().split() for l in out):
        raise MeasureError("%s: wur_det does not drive %s" % (AFE, IN_NET))
    return "\n".join(out) + "\n"


def deck(hdr, net, stdcell, parts):
    """The step deck: header, cells, the project's levels inlined (parts), supplies and sources."""
    lines = ["* step: amplifier and oscillator, VDET stepped by %g mV at %g us (design review R1)" % (STEP_MV, T_STEP * 1e6),
             ".include %s" % hdr, ".include %s" % net]
    if stdcell:
        lines.append(".include %s" % stdcell)
    lines += parts
    lines += [".param t_step = %g" % T_STEP, ".param t_edge = %g" % EDGE, ".param step_v = %g" % (STEP_MV * 1e-3),
              "* supplies steady from t = 0, each through 1 ohm (as benches/receiver.inc)",
              "vavdd avdd_s 0 {vdd}", "ravdd avdd_s avdd 1", "vdvdd dvdd_s 0 {dvdd}", "rdvdd dvdd_s dvdd 1",
              "* no carrier: the antenna's 50 ohm at the coil; coil and RF pad at RFIN",
              "rsrc 0 ant 50", "xcoil ant rfin wur_coil", "xpad rfin avdd 0 wur_rfpad",
              "xafe avdd 0 rfin pd preset tap4 tap3 tap2 tap1 tap0 wur_afe_step",
              "xxing dvdd 0 pd_pin preset_l tap4 tap3 tap2 tap1 tap0 pd preset wur_xing",
              "* the power-down pin low; the logic's PRESET output from a bench source, high until the release",
              "vpd pd_src 0 0", "rpd pd_src pd_pin 50",
              "vpre pre_src 0 pwl(0 {dvdd} %g {dvdd} %g 0)" % (T_RELEASE, T_RELEASE + EDGE),
              "rpre pre_src preset_l 50",
              "* the ring has no stable DC point: one node starts at 0",
              ".ic v(tap0)=0"]
    saves = "v(tap0) v(avdd) v(xafe.vctrl) v(xafe.vref) v(xafe.vdet) v(xafe.%s)" % TAP_NET.lower()
    lines += [".save " + saves, ".control", "set num_threads=1",
              "tran %s %g 0 %s" % (TSTEP, STOP, TMAX), "write step.raw " + saves,
              control_line("step"), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    hdr, net, d = bench_env_or_exit("step")
    root = os.getcwd()
    stdcell_path = kit_stdcell_spice()
    try:
        text = open(net).read()
        header = open(hdr).read()
        kinds = netlist_kind(text, os.path.join(root, "build", "xschem"))
        parts = []
        for f in ("spice/coil.spice", "spice/wur_rfpad.spice", AFE, "spice/wur_xing.spice"):
            src = open(os.path.join(root, f)).read()
            parts += ["* ---- %s%s" % (f, " (with the step source at the amplifier's input)" if f == AFE else ""),
                      afe_with_step(src) if f == AFE else src]
        stdcells = open(stdcell_path).read()
    except (OSError, MeasureError) as e:
        die(str(e))
    # the kit's stdcells (PD, PRESET buffers; the inverter making EN): from the header where it has them
    stdcell = None if "sg13g2_stdcell.spice" in header else stdcell_path
    try:
        put_kit_spiceinit(d)
    except MeasureError as e:
        die(str(e))
    text_deck = deck(hdr, net, stdcell, parts)
    path = os.path.join(d, "step.sp")
    with open(path, "w") as f:
        f.write(text_deck)
    try:
        run_ngspice(path)
    except MeasureError as e:
        die(str(e))
    try:
        r = read_raw(os.path.join(d, "step.raw"))
        t = vector(r, "time")
        vdd = float(np.median(vector(r, "v(avdd)")))
        edges = crossings(t, vector(r, "v(tap0)"), vdd / 2, rising=True)
        f_b, f_a, shift = step_shift(edges, BEFORE, AFTER, STEP_MV)
        drift = drift_pct(edges, *BEFORE)
        vc = vector(r, "v(xafe.vctrl)")
        vctrl_step = level_step(t, vc, BEFORE, AFTER)
        vdet_step = level_step(t, vector(r, "v(xafe.%s)" % TAP_NET.lower()), BEFORE, AFTER)
        settle = half_drift(t, vc, *AFTER)
        vctrl_before = mean_between(t, vc, *BEFORE)
        vref = mean_between(t, vector(r, "v(xafe.vref)"), *BEFORE)
        n_mos = mos_count(text + "\n" + stdcells + "\n" + text_deck)
        counts = read_run(d, "step")
    except MeasureError as e:
        die(str(e))
    if abs(vdet_step * 1e3 - STEP_MV) > VDET_TOL * abs(STEP_MV):
        die("the step at the amplifier's input is %.4f mV, not %g mV within %g%%: the detector has not "
            "recovered" % (vdet_step * 1e3, STEP_MV, VDET_TOL * 100))
    if abs(settle) > SETTLE_FRAC * abs(vctrl_step):
        die("VCTRL moves %.4f mV between the halves of %g..%g us, over %g%% of its %.3f mV step: not settled"
            % (settle * 1e3, AFTER[0] * 1e6, AFTER[1] * 1e6, SETTLE_FRAC * 100, vctrl_step * 1e3))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("simulated: amplifier and oscillator on transistors with bias and detector (wur_afe with a series "
          "step source at the amplifier's input, coil, RF pad, kit stdcells at the crossings), no logic; "
          + ", ".join("%s %s" % kv for kv in kinds.items()))
    print("mos_count = %d" % n_mos)
    print("step_shift_pct_per_mv = %.4f" % shift)
    print("f_before_mhz = %.5f" % (f_b / 1e6))
    print("f_after_mhz = %.5f" % (f_a / 1e6))
    print("vctrl_step_mv = %.4f" % (vctrl_step * 1e3))
    print("vdet_step_mv = %.5f" % (vdet_step * 1e3))
    print("amp_gain = %.3f" % (vctrl_step / vdet_step))
    print("osc_gain_pct_per_mv = %.4f" % (shift * STEP_MV / (vctrl_step * 1e3)))
    print("drift_before_pct = %.4f" % drift)
    print("vctrl_settle_mv = %.5f" % (settle * 1e3))
    print("vctrl_before_mv = %.3f" % (vctrl_before * 1e3))
    print("vref_mv = %.3f" % (vref * 1e3))
    print("cpu_s = %.2f" % (cpu.ru_utime + cpu.ru_stime))
    for line in figure_lines(counts):
        print(line)


if __name__ == "__main__":
    main()
