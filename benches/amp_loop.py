#!/usr/bin/env python3
"""amp_loop: loop gain of wur_amp by a Tian probe at the OTA output, listen and preset modes.

Command bench (cell wur_amp). From the project root, with SIGNOFF_HEADER (models, options,
temperature, params vdd and dvdd), SIGNOFF_NETLIST (the cells' .subckt netlists) and SIGNOFF_DIR.
The wur_amp .subckt is copied from SIGNOFF_NETLIST and every terminal of the feedback devices
(FEEDBACK below) on the OTA output net VCTRL is moved to a new port TIAN_FB; the deck joins
VCTRL (driver side a) to TIAN_FB (feedback side b) through the probe. The amplifier is biased by
wur_bias, driven by wur_det and loaded by wur_osc. wur_amp and wur_det come from SIGNOFF_NETLIST (the
core under test, extracted where drawn); wur_bias and wur_osc, which the core does not hold, are the
bench's fixture: taken from SIGNOFF_NETLIST where it has them, else from their schematic netlists in
build/xschem (FIXTURE), and the bench says which.
Preset mode runs first; the listen mode's operating point is searched from the preset one (.nodeset).
Per mode one ngspice run does three AC sweeps: voltage injection, current injection, and the closed
loop (probe at 0 V, a current injected at VDET) for the gain VCTRL/VDET.
Prints: pm_deg (worse mode), pm_listen_deg, pm_preset_deg, ugf_hz (listen), loop_gain_db (listen,
at 1 kHz), a0_db (OTA open-loop gain at 1 kHz, listen), gain_db (closed loop, at its peak),
lp_hz, hp_hz, cpu_s, newton_iters (ngspice's own count, both runs: wur/rusage.py; accepted_points and
rejected_points are 0, no transient), and the netlist it simulated. Exits non-zero on any failure.
"""
import os
import resource
import sys

sys.path.insert(0, os.getcwd())
import numpy as np  # noqa: E402

from wur import MeasureError  # noqa: E402
from wur.netlist import (bench_env_or_exit, logical_lines, op_fell_back,  # noqa: E402
                         op_nodeset, put_kit_spiceinit, run_ngspice)
from wur.rusage import control_line, figure_lines, read_run, total  # noqa: E402
from wur.loopgain import band_edges, gain_at, phase_margin, tian_loop_gain, worst  # noqa: E402
from wur.raw import read_raw  # noqa: E402

CELL = "wur_amp"
OUT_NET = "VCTRL"                                   # OTA output net inside wur_amp
VGND = "VX"                                         # the OTA's - input (virtual ground) inside wur_amp
# The feedback network is every element with terminals on both VX and VCTRL (C_fb, the pseudo-resistor
# pair, the preset switch and, on an extracted netlist, the wiring capacitance between them), found by
# connection, not by name (an extracted netlist numbers its devices). At least these must be found:
MUST_MOVE = {"cap_cmim": 1, "mos": 3}
# DC aid: the virtual ground VX and the + input VP are held only by pseudo-resistors carrying fA to pA;
# a DC solution there is undefined or unreachable for the solver (doc/design_notes.md, wur_amp 12 and
# 14). A 1e15 H inductor from VX to the feedback side and from VP to VREF (part of the feedback and
# bias networks, so the loop stays broken at one point) ties them at DC: the operating point is the
# one the preset leaves (VX = VCTRL, VP = VREF), where the chip listens just after PRESET (after about
# a second VX and VP sit lower and the high-pass is higher). In the AC runs the inductors are open:
# 6e13 Ohm at 0.01 Hz, above the pseudo-resistors, and they resonate with C_fb at 0.01 Hz, far under
# the band; the high-pass is the pseudo-resistors' and switches' own.
DC_AID = [("LDCAID1", "VX", "TIAN_FB"), ("LDCAID2", "VP", "VREF")]
R_AID = "1e15"
PORTS = {"wur_amp": 8, "wur_bias": 10, "wur_det": 8, "wur_osc": 12}
CORE = ("wur_amp", "wur_det")                       # must be in SIGNOFF_NETLIST
FIXTURE = {"wur_bias": "build/xschem/wur_bias.spice", "wur_osc": "build/xschem/wur_osc.spice"}
SWEEP = "dec 20 0.01 1e10"


def die(msg):
    print("amp_loop: error: " + msg, file=sys.stderr)
    sys.exit(1)


def subckts(text):
    """{name (lower case): (port list, body lines)} of every .subckt in text."""
    res, cur = {}, None
    for line in logical_lines(text):
        tok = line.split()
        if not tok:
            continue
        key = tok[0].lower()
        if key == ".subckt":
            ports = [t for t in tok[2:] if "=" not in t]
            cur = (tok[1].lower(), ports, [])
        elif key == ".ends" and cur:
            res[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur:
            cur[2].append(line)
    return res


def device_lines(body):
    """The instance lines of a .subckt body, sorted, without comments (for comparing two netlists)."""
    return sorted(ln.strip() for ln in body if ln.strip() and not ln.lstrip().startswith("*"))


def instance_nodes(tok):
    """Indices of the node tokens of one instance line (X, M, C, R, D, V, I, L)."""
    kind = tok[0][0].lower()
    if kind == "x":
        last = len(tok)
        for i, t in enumerate(tok[1:], 1):
            if "=" in t:
                last = i
                break
        return list(range(1, last - 1))          # the token before the parameters is the subckt name
    if kind in "crlvid":
        return [1, 2]
    if kind == "m":
        return [1, 2, 3, 4]
    raise MeasureError("instance %s: unknown kind" % tok[0])


def break_loop(ports, body):
    """wur_amp copy with the VCTRL terminals of its feedback elements (every element with terminals on
    both VX and VCTRL) moved onto TIAN_FB."""
    if OUT_NET.lower() not in [p.lower() for p in ports]:
        die("net %s is not a port of %s" % (OUT_NET, CELL))
    moved, kinds, new = {}, {"cap_cmim": 0, "mos": 0}, []
    for line in body:
        tok = line.split()
        if not tok or tok[0].startswith("*") or tok[0].startswith("."):
            new.append(line)
            continue
        idx = instance_nodes(tok)
        nodes = [tok[i].lower() for i in idx]
        if VGND.lower() in nodes and OUT_NET.lower() in nodes:
            for i in idx:
                if tok[i].lower() == OUT_NET.lower():
                    tok[i] = "TIAN_FB"
                    moved[tok[0]] = moved.get(tok[0], 0) + 1
            low = line.lower()
            if "cap_cmim" in low:
                kinds["cap_cmim"] += 1
            elif "sg13_lv_pmos" in low or "sg13_lv_nmos" in low:
                kinds["mos"] += 1
            line = " ".join(tok)
        new.append(line)
    short = [k for k, n in MUST_MOVE.items() if kinds[k] < n]
    if short:
        die("feedback network between %s and %s not found in %s: %s" % (
            VGND, OUT_NET, CELL, ", ".join("%d %s of %d" % (kinds[k], k, MUST_MOVE[k]) for k in short)))
    nets = set()
    for line in new:
        tok = line.split()
        if tok and tok[0][:1].upper() in "XMCRLVID":
            nets.update(tok[i].upper() for i in instance_nodes(tok))
    aid = []
    for name, a, b in DC_AID:
        for n in (a, b):
            if n.upper() not in nets and n.upper() not in [p.upper() for p in ports] + ["TIAN_FB"]:
                die("net %s (for the DC aid) not found in %s" % (n, CELL))
        aid.append("%s %s %s %s" % (name, a, b, R_AID))
    return [".subckt wur_amp_tian " + " ".join(ports) + " TIAN_FB"] + new + aid + [".ends wur_amp_tian"], moved


def deck(mode, hdr, amp_file, net_files, stdcell, d, nodeset=""):
    preset = "{dvdd}" if mode == "preset" else "0"
    lines = ["* amp_loop %s mode: Tian probe at the OTA output of wur_amp" % mode,
             ".include %s" % hdr] + [".include %s" % n for n in net_files] + [".include %s" % amp_file]
    if stdcell:
        lines.append(".include %s" % stdcell)
    lines += ["vavdd avdd 0 {vdd}", "vdvdd dvdd 0 {dvdd}",
              "* PD (ENB) and PRESET from kit buffers on DVDD, EN from a kit inverter on AVDD (as in wur_afe)",
              "vpd pd_in 0 0", "xbpd enb pd_in dvdd 0 sg13g2_buf_1",
              "vpre pre_in 0 %s" % preset, "xbpre preset pre_in dvdd 0 sg13g2_buf_1",
              "xinv en enb avdd 0 sg13g2_inv_1"]
    lines += ["xbias avdd 0 en enb idet1 idet2 iosc vref nbias pbias wur_bias",
              "* detector drives VDET; its RF input sits at a 50-ohm source with no carrier",
              "rrf rfin 0 50", "xdet avdd 0 rfin vdet idet1 idet2 en enb wur_det",
              "xosc avdd 0 vctrl iosc pbias en enb tap4 tap3 tap2 tap1 tap0 wur_osc"]
    lines += ["xamp avdd 0 vdet vctrl vref nbias preset enb tfb wur_amp_tian",
              "* Tian probe: series source from the OTA output (a = vctrl) to the feedback side (b = tfb),",
              "* shunt current into b; AC magnitudes switched between the runs",
              "vprobe tfb vctrl dc 0 ac 1", "iprobe 0 tfb dc 0 ac 0", "idet_ac 0 vdet dc 0 ac 0",
              nodeset,
              ".control", "set num_threads=1", "op", "write %s/%s_op.raw all" % (d, mode),
              "ac %s" % SWEEP, "write %s/%s_v.raw v(vctrl) v(tfb) v(xamp.vx)" % (d, mode),
              "alter @vprobe[acmag]=0", "alter @iprobe[acmag]=1",
              "ac %s" % SWEEP, "write %s/%s_i.raw i(vprobe)" % (d, mode),
              "alter @iprobe[acmag]=0", "alter @idet_ac[acmag]=1",
              "ac %s" % SWEEP, "write %s/%s_c.raw v(vctrl) v(vdet)" % (d, mode),
              control_line("amp_loop_%s" % mode), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    hdr, net, d = bench_env_or_exit("amp_loop")
    try:
        text = open(net).read()
    except OSError as e:
        die("netlist can't be read: %s" % e)
    cells = subckts(text)
    for c in CORE:
        if c not in cells:
            die("%s is not in %s" % (c, net))
    includes, source = [net], {}
    for c, path in FIXTURE.items():
        if c in cells:
            source[c] = os.path.relpath(net)
            continue
        try:
            fix = subckts(open(path).read())
        except OSError as e:
            die("%s is not in %s and its schematic netlist can't be read: %s" % (c, net, e))
        if c not in fix:
            die("%s is in neither %s nor %s" % (c, net, path))
        cells[c] = fix[c]
        includes.append(os.path.abspath(path))
        source[c] = path + " (schematic fixture)"
    for c, n in PORTS.items():
        if c not in cells:
            die("%s is not in %s" % (c, net))
        if len(cells[c][0]) != n:
            die("%s has %d ports, the interface has %d" % (c, len(cells[c][0]), n))
    ports, body = cells[CELL]
    amp_lines, moved = break_loop(ports, body)
    amp_file = os.path.join(d, "wur_amp_tian.spice")
    with open(amp_file, "w") as f:
        f.write("* wur_amp copied from the netlist, loop opened at %s for the Tian probe\n" % OUT_NET)
        f.write("\n".join(amp_lines) + "\n")
    stdcell = None
    if "sg13g2_buf_1" not in cells:
        stdcell = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        if not os.path.isfile(stdcell):
            die("kit stdcell netlist not found: %s" % stdcell)
    try:
        put_kit_spiceinit(d)
    except MeasureError as e:
        die(str(e))
    ndev = sum(1 for l in amp_lines if l[:1].upper() in "XM" and "sg13_lv_" in l.lower())
    res = {}
    counts = []
    nodeset = ""
    for mode in ("preset", "listen"):
        path = os.path.join(d, "amp_loop_%s.sp" % mode)
        with open(path, "w") as f:
            f.write(deck(mode, hdr, amp_file, includes, stdcell, d, nodeset))
        log = os.path.join(d, "amp_loop_%s.log" % mode)
        try:
            logtext = run_ngspice(path)
        except MeasureError as e:
            die("%s mode: %s" % (mode, e))
        if op_fell_back(logtext):
            die("%s mode: no DC operating point (gmin and source stepping failed; the pseudo-transient "
                "fallback is not a solution), see %s" % (mode, log))
        try:
            counts.append(read_run(d, "amp_loop_%s" % mode))
            rv = read_raw(os.path.join(d, "%s_v.raw" % mode))
            ri = read_raw(os.path.join(d, "%s_i.raw" % mode))
            rc_ = read_raw(os.path.join(d, "%s_c.raw" % mode))
            f = np.real(rv["frequency"])
            va, vb, vx = rv["v(vctrl)"], rv["v(tfb)"], rv["v(xamp.vx)"]
            ia = ri["i(vprobe)"]
            t = tian_loop_gain(va, vb, ia, 1 - ia)
            pm, ugf = phase_margin(f, t)
            res[mode] = dict(pm=pm, ugf=ugf, t1k=gain_at(f, t, 1e3), a0=gain_at(f, va / vx, 1e3),
                             h=(f, rc_["v(vctrl)"] / rc_["v(vdet)"]))
        except (MeasureError, KeyError) as e:
            die("%s mode: %s" % (mode, e))
        if mode == "preset":
            # listen mode starts where preset leaves it (as on the chip): its operating point is searched
            # from the preset one, since VX and VP are held only by pA and the solver alone can latch
            try:
                op = read_raw(os.path.join(d, "preset_op.raw"))
            except MeasureError as e:
                die("preset operating point: %s" % e)
            try:
                nodeset = op_nodeset(op)
            except MeasureError as e:
                die("preset operating point: %s" % e)
    try:
        f, h = res["listen"]["h"]
        g_db, hp, lp = band_edges(f, h)
        pm_w = worst(res["listen"]["pm"], res["preset"]["pm"])
    except MeasureError as e:
        die(str(e))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    kinds = []
    for c in CORE:
        try:
            ref = subckts(open("build/xschem/%s.spice" % c).read()).get(c)
        except OSError:
            ref = None
        same = ref is not None and device_lines(ref[1]) == device_lines(cells[c][1])
        kinds.append("%s %s" % (c, "schematic" if same else "not the schematic (extracted)"))
    print("simulated: %s from %s (%d MOS in the amplifier); %s; loop opened at %s, moved: %s"
          % (", ".join(kinds), os.path.relpath(net), ndev,
             "; ".join("%s from %s" % kv for kv in sorted(source.items())),
             OUT_NET, " ".join("%s(%d)" % kv for kv in sorted(moved.items()))))
    print("dc_aid: %s H from %s" % (R_AID, ", ".join("%s-%s" % (a, b) for _, a, b in DC_AID)))
    print("pm_listen_deg = %.2f" % res["listen"]["pm"])
    print("pm_preset_deg = %.2f" % res["preset"]["pm"])
    print("pm_deg = %.2f" % pm_w)
    print("ugf_hz = %.4g" % res["listen"]["ugf"])
    print("ugf_preset_hz = %.4g" % res["preset"]["ugf"])
    print("loop_gain_db = %.2f" % res["listen"]["t1k"])
    print("a0_db = %.2f" % res["listen"]["a0"])
    print("gain_db = %.2f" % g_db)
    print("lp_hz = %.4g" % lp)
    print("hp_hz = %.4g" % hp)
    print("cpu_s = %.2f" % (cpu.ru_utime + cpu.ru_stime))
    print("rusage: the sum of the %d ngspice runs (preset and listen modes; no transient)" % len(counts))
    for line in figure_lines(total(counts)):
        print(line)


if __name__ == "__main__":
    main()
