#!/usr/bin/env python3
"""rfin: the detector's RF input at the carrier, on the netlist the benches simulate, on Magic's full
extraction and on the schematic (Amble-wake design review R21, R25).

Command bench (cells wur_det, wur_bias). From the project root, with SIGNOFF_HEADER (models, options,
temperature, params vdd and dvdd), SIGNOFF_NETLIST (the cells' .subckt netlists) and SIGNOFF_DIR.
One ngspice AC run holds three copies of the front end, side by side and unconnected but for the
supplies: a 50-ohm source with 1 V of AC, the off-chip coil (spice/coil.spice), the RF pad
(spice/wur_rfpad.spice), RFIN's wire load as wur_afe has it, a 0-V probe source into wur_det's RFIN,
wur_det biased by its own wur_bias, EN from a kit inverter and ENB (PD) from a kit buffer, VDET loaded
by the amplifier's input capacitance (C_in, 20 cap_cmim units of 12 x 12 um) and the other wire loads
of wur_afe. The copies differ in the detector only:
  sim    wur_det as SIGNOFF_NETLIST has it (the reduced extraction where the cell is drawn)
  full   Magic's full extraction, build/extracted/wur_det.spice (signoff extract; fails if missing)
  sch    the schematic, build/xschem/wur_det.spice
Prints, at 868.3 MHz: RFIN's C (fF) and G (uS) into the detector for each copy, the simulated
netlist's errors against the full extraction in percent (rfin_c_err_pct, rfin_g_err_pct; positive
when the simulated one reads high), the RF at each gate (G1, G2) per volt of source and in mV peak at
-60 dBm, each copy's peak gate RF and its frequency over 700 to 1050 MHz, the schematic's G1 RF against
the full extraction's in percent at 868.3 MHz and at each one's own peak (g1_sch_err_pct,
g1_sch_peak_err_pct: the schematic of a drawn cell has no wiring, so its match peaks higher), the bias's detector current
(a check that the operating point is the listening one), instance counts of each copy, cpu_s.
Writes rfin_sweep.csv (gate RF against frequency, every copy) for `python3 -m wur.rfin plot`.
Exits non-zero when a simulation or a measurement fails.
"""
import os
import resource
import sys

sys.path.insert(0, os.getcwd())
import numpy as np  # noqa: E402

from wur import MeasureError  # noqa: E402
from wur.netlist import bench_env_or_exit, op_fell_back, put_kit_spiceinit, run_ngspice  # noqa: E402
from wur.raw import read_raw  # noqa: E402
from wur.rfin import (admittance, at_freq, err_pct, instance_count, peak, ports, renamed,  # noqa: E402
                      source_vpk, subckt_block, write_sweep)

F0 = 868.3e6                           # the carrier (Amble-wake specification)
SWEEP = "lin 351 700e6 1050e6"          # 1-MHz steps round the match's peak
P_DBM = -60.0                           # the architecture's gate-RF budget is stated at -60 dBm
FULL = "build/extracted/wur_det.spice"
SCH = "build/xschem/wur_det.spice"
COPIES = ("sim", "full", "sch")
IDET_MIN = 50e-9                        # the bias gives 250 nA; under this the bias has not started
VAMP_CIN = "X{k}cin vdet_{k} 0 cap_cmim w=12e-6 l=12e-6 m=20"   # the amplifier's C_in on VDET


def die(msg):
    print("rfin: error: " + msg, file=sys.stderr)
    sys.exit(1)


def copy_lines(k):
    """One front end around detector copy k (its .subckt is wur_det_k)."""
    return [
        "* ---- copy %s" % k,
        "vsrc_{k} src_{k} 0 dc 0 ac 1",
        "rsrc_{k} src_{k} ant_{k} 50",
        "xcoil_{k} ant_{k} rfin_{k} wur_coil",
        "xpad_{k} rfin_{k} avdd 0 wur_rfpad",
        "cw_rfin_{k} rfin_{k} 0 8f",
        "vprb_{k} rfin_{k} rfd_{k} 0",
        "xbpd_{k} enb_{k} pd_in dvdd 0 sg13g2_buf_1",
        "xinv_{k} en_{k} enb_{k} avdd 0 sg13g2_inv_1",
        "cw_en_{k} en_{k} 0 50f",
        "cw_pd_{k} enb_{k} 0 70f",
        "xbias_{k} avdd 0 en_{k} enb_{k} idet1_{k} idet2_{k} iosc_{k} vref_{k} nbias_{k} pbias_{k} wur_bias",
        "vid_{k} idet1_{k} idet1d_{k} 0",
        "cw_idet1_{k} idet1d_{k} 0 20f",
        "cw_idet2_{k} idet2_{k} 0 20f",
        "cw_iosc_{k} iosc_{k} 0 30f",
        "cw_vref_{k} vref_{k} 0 30f",
        "cw_nbias_{k} nbias_{k} 0 20f",
        "cw_pbias_{k} pbias_{k} 0 30f",
        "xdet_{k} avdd 0 rfd_{k} vdet_{k} idet1d_{k} idet2_{k} en_{k} enb_{k} wur_det_{k}",
        "cw_vdet_{k} vdet_{k} 0 4f",
        VAMP_CIN,
    ]


def deck(hdr, files, stdcell, d):
    lines = ["* rfin: wur_det's RF input at %.1f MHz, three netlists side by side" % (F0 / 1e6),
             ".include %s" % hdr] + [".include %s" % f for f in files]
    if stdcell:
        lines.append(".include %s" % stdcell)
    lines += ["vavdd avdd 0 {vdd}", "vdvdd dvdd 0 {dvdd}", "* the power-down pin low: listening",
              "vpd pd_in 0 0"]
    for k in COPIES:
        lines += [ln.replace("{k}", k) for ln in copy_lines(k)]
    save = []
    for k in COPIES:
        save += ["v(rfin_%s)" % k, "i(vprb_%s)" % k, "v(xdet_%s.g1)" % k, "v(xdet_%s.g2)" % k]
    ops = ["i(vid_%s)" % k for k in COPIES] + ["v(vdet_%s)" % k for k in COPIES]
    lines += [".control", "set num_threads=1", "op", "write %s/rfin_op.raw %s" % (d, " ".join(ops)),
              "ac lin 1 %g %g" % (F0, F0), "write %s/rfin_f0.raw %s" % (d, " ".join(save)),
              "ac %s" % SWEEP, "write %s/rfin_ac.raw %s" % (d, " ".join(save)),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    hdr, net, d = bench_env_or_exit("rfin")
    src = {"sim": net, "full": FULL, "sch": SCH}
    blocks, counts = {}, {}
    try:
        header = open(hdr).read()
        for k in COPIES:
            if not os.path.isfile(src[k]):
                die("%s is missing (%s)" % (src[k], {"full": "run make extract", "sch": "run make netlist"}.get(k, "")))
            b = subckt_block(open(src[k]).read(), "wur_det")
            blocks[k] = renamed(b, "wur_det_" + k)
            counts[k] = instance_count(b)
        net_text = open(net).read()
        subckt_block(net_text, "wur_bias")
    except (OSError, MeasureError) as e:
        die(str(e))
    want = [p.upper() for p in ports(blocks["sch"])]
    for k in COPIES:
        if [p.upper() for p in ports(blocks[k])] != want:
            die("wur_det's ports in %s (%s) differ from the schematic's (%s)"
                % (src[k], " ".join(ports(blocks[k])), " ".join(want)))
    cells = os.path.join(d, "rfin_cells.spice")
    with open(cells, "w") as f:
        f.write("* wur_det three times (renamed wur_det_sim, _full, _sch), written by benches/rfin.py\n")
        for k in COPIES:
            f.write("* from %s\n" % os.path.relpath(src[k]))
            f.write("\n".join(blocks[k]) + "\n")
    stdcell = None
    if "sg13g2_stdcell.spice" not in header:
        stdcell = os.path.join(os.environ.get("PDK_ROOT", ""),
                               "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        if not os.path.isfile(stdcell):
            die("kit stdcell netlist not found: %s" % stdcell)
    files = [net, cells] + [os.path.abspath(p) for p in ("spice/coil.spice", "spice/wur_rfpad.spice")]
    try:
        put_kit_spiceinit(d)
    except MeasureError as e:
        die(str(e))
    path = os.path.join(d, "rfin.sp")
    with open(path, "w") as f:
        f.write(deck(hdr, files, stdcell, d))
    log = os.path.join(d, "rfin.log")
    try:
        logtext = run_ngspice(path)
    except MeasureError as e:
        die(str(e))
    if op_fell_back(logtext):
        die("no DC operating point (the pseudo-transient fallback is not a solution), see %s" % log)
    res = {}
    try:
        op = read_raw(os.path.join(d, "rfin_op.raw"))
        r0 = read_raw(os.path.join(d, "rfin_f0.raw"))
        ra = read_raw(os.path.join(d, "rfin_ac.raw"))
        f0 = np.real(r0["frequency"])
        fa = np.real(ra["frequency"])
        vpk = source_vpk(P_DBM)
        sweep = {}
        for k in COPIES:
            idet = float(np.real(op["i(vid_%s)" % k][0]))   # from the bias into the detector
            if not abs(idet) >= IDET_MIN:
                raise MeasureError("copy %s: the detector's bias current is %.3g A, under %.3g A: the bias "
                                   "has not started" % (k, idet, IDET_MIN))
            c, g = admittance(F0, at_freq(f0, r0["v(rfin_%s)" % k], F0),
                              at_freq(f0, r0["i(vprb_%s)" % k], F0))
            res[k] = {"c": c, "g": g, "idet": abs(idet), "vdet": float(np.real(op["v(vdet_%s)" % k][0]))}
            for gate in ("g1", "g2"):
                vec = "v(xdet_%s.%s)" % (k, gate)
                res[k][gate] = abs(at_freq(f0, r0[vec], F0))
                res[k][gate + "_peak"] = peak(fa, ra[vec])
                sweep["%s_%s" % (gate, k)] = ra[vec]
        res["c_err"] = err_pct(res["sim"]["c"], res["full"]["c"])
        res["g_err"] = err_pct(res["sim"]["g"], res["full"]["g"])
        res["sch_err"] = err_pct(res["sch"]["g1"], res["full"]["g1"])
        res["sch_peak_err"] = err_pct(res["sch"]["g1_peak"][1], res["full"]["g1_peak"][1])
    except (MeasureError, KeyError) as e:
        die(str(e))
    write_sweep(os.path.join(d, "rfin_sweep.csv"), fa, sweep)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    with open(os.path.join(d, "rfin_corner.txt"), "w") as f:
        f.write((corner or os.path.basename(os.path.normpath(d))) + "\n")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("simulated: coil, RF pad, wur_bias (from %s) and wur_det, AC at %.1f MHz, three copies of the "
          "detector: sim from %s, full from %s, sch from %s"
          % (os.path.relpath(net), F0 / 1e6, os.path.relpath(net), FULL, SCH))
    for k in COPIES:
        n = counts[k]
        print("instances_%s: MOS %d, cap_cmim %d, resistor segments %d, parasitic C %d"
              % (k, n["mos"], n["cmim"], n["res"], n["c"]))
    for k in COPIES:
        print("rfin_c_ff_%s = %.2f" % (k, res[k]["c"] * 1e15))
        print("rfin_g_us_%s = %.2f" % (k, res[k]["g"] * 1e6))
    print("rfin_c_err_pct = %.2f" % res["c_err"])
    print("rfin_g_err_pct = %.2f" % res["g_err"])
    for k in COPIES:
        for gate in ("g1", "g2"):
            print("%s_vv_%s = %.3f" % (gate, k, res[k][gate]))
    for k in COPIES:
        for gate in ("g1", "g2"):
            print("%s_mv_m60dbm_%s = %.3f" % (gate, k, res[k][gate] * vpk * 1e3))
    for k in COPIES:
        for gate in ("g1", "g2"):
            fp, vp = res[k][gate + "_peak"]
            print("%s_peak_vv_%s = %.3f" % (gate, k, vp))
            print("%s_peak_mhz_%s = %.1f" % (gate, k, fp / 1e6))
    print("g1_sch_err_pct = %.2f" % res["sch_err"])
    print("g1_sch_peak_err_pct = %.2f" % res["sch_peak_err"])
    for k in COPIES:
        print("idet_na_%s = %.1f" % (k, res[k]["idet"] * 1e9))
        print("vdet_v_%s = %.4f" % (k, res[k]["vdet"]))
    print("cpu_s = %.2f" % (cpu.ru_utime + cpu.ru_stime))


if __name__ == "__main__":
    main()
