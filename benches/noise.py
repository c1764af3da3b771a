#!/usr/bin/env python3
"""noise: the chain's noise against the -60 dBm step, as a Manchester bit sees them (design review R25, R26).

Command bench (cells wur_bias, wur_det, wur_amp, wur_osc). From the project root, with SIGNOFF_HEADER
(models, options, temperature, params vdd and dvdd), SIGNOFF_NETLIST (the leaf cells' .subckt netlists,
the drawn core extracted) and SIGNOFF_DIR. A design figure: no row judges it.

sigma: a .noise analysis of the front end as every whole-receiver bench wires it (50-ohm source, coil and
RF pad at RFIN, spice/wur_afe.spice with its wire loads, spice/wur_xing.spice), the amplifier listening
(PRESET low) and loaded by wur_osc, output VCTRL. Two ngspice runs: the preset operating point, then the
listening point searched from it (.nodeset) with the OTA's inputs held at DC by two 1e15-H inductors
(VX to VCTRL, VP to VREF: open at every analysed frequency, noiseless; as benches/amp_loop.py), the
.noise from 1 Hz to 10 MHz with ngspice's per-device sources, and an AC run injecting a current at VDET
for the closed-loop gain G(f) = VCTRL / VDET. Sparse 1.3 solves it (KLU breaks .noise). Every device's
density at VCTRL is referred to VDET by the band's peak gain G_mid, so the amplifier's band and
high-pass shape it as they shape the signal; then weighted (wur/noise.py):
  sigma_uv       the chip-pair difference over sqrt(2), 2 sin^2(pi f T) sinc^2(f T), T = 10 us: as a bit
                 sees it
  sigma_chip_uv  one 10-us chip window, sinc^2(f T), with a 100-Hz high-pass (the plan's band)
and the shares (pair weighting): sigma_bias_uv (wur_bias), sigma_gateres_uv (the detector's gate bias
resistors, rhigh), sigma_followers_uv (its two follower transistors), sigma_sinks_uv (its NMOS current
mirrors, diodes and sinks, with their source-degeneration resistors), sigma_detother_uv (its other devices), sigma_amp_uv (wur_amp),
sigma_osc_uv (wur_osc), sigma_other_uv (source, coil, pad, stdcells). The detector's devices are told
apart by connection (the extracted netlist numbers them): a resistor chain (rhigh, or rppd as before)
with an end on a gate that takes RF is a gate resistor, any other a mirror's degeneration; a MOS whose gate takes RF through a cap_cmim from RFIN; a MOS whose gate is IDET1 or IDET2.
D: the VDET step at -60 dBm from a transient of coil, pad, wur_bias and wur_det (the same wur_afe copy
without the amplifier and the oscillator, VDET loaded by the amplifier's input capacitance, 20 kit
cap_cmim units to AVSS), with the header's step control (trapezoidal, reltol 1e-3, trtol 1, as rx):
VDET averaged over OFF (no carrier) and over ON (the carrier on since T_ON), checked settled.
Prints d_uv, sigma_uv, dsigma = D / sigma, sigma_chip_uv, the shares, gain_mid, density_*k_nv (VDET-
referred, nV/rtHz at 1, 10, 100 kHz), the leading devices, cpu_s and the transient's points.
Exits non-zero when a simulation or a measurement fails, when the devices' noise does not add up to
ngspice's total, or when the bias, the gate resistors, the followers, the sinks or the amplifier make
no noise (the kit's rppd does make thermal noise: 40 nV/rtHz for the detector's 190-um resistor at tt,
4kTR of about 97 kOhm).
"""
import os
import re
import resource
import sys

sys.path.insert(0, os.getcwd())
import numpy as np  # noqa: E402

from wur import MeasureError  # noqa: E402
from wur.netlist import (bench_env_or_exit, kit_stdcell_spice, logical_lines, op_fell_back,  # noqa: E402
                          op_nodeset, put_kit_spiceinit, run_ngspice)
from wur.noise import (chip_weight, device_psd, group_sigmas, highpass_weight, instance_path,  # noqa: E402
                       pair_weight, read_noise_raw, settled_step)
from wur.post import mos_count, netlist_kind  # noqa: E402
from wur.raw import read_raw, vector  # noqa: E402

CELLS = ("wur_bias", "wur_det", "wur_amp", "wur_osc")
AFE = "spice/wur_afe.spice"
EXPOSE = ("VDET", "VCTRL")                  # wur_afe nets made ports of the bench's copy
DC_AID = [("LDCAID1", "VX", "VCTRL"), ("LDCAID2", "VP", "VREF")]   # as benches/amp_loop.py
L_AID = "1e15"
NOISE = "dec 10 1 10meg"                    # analysed band; the weights are negligible past it
HP_CHIP = 100.0                             # the plan's high-pass for the single-chip figure
P_DBM = -60.0
FC = 868.3e6
T_ON, T_EDGE = 1.0e-6, 50e-9                # carrier on (50-ns envelope edge)
OFF = (0.3e-6, 0.9e-6)                      # VDET without carrier (from the operating point)
ON = (3.0e-6, 4.0e-6)                       # VDET settled with carrier (VDET's tau ~ 0.2 us)
STOP = 4.0e-6
CIN_UNITS = 20                              # the amplifier's C_in: 20 cap_cmim units of 12 x 12 um
DENS_AT = (1e3, 1e4, 1e5)


def die(msg):
    print("noise: error: " + msg, file=sys.stderr)
    sys.exit(1)


def subckt_lines(text, cell):
    """(port list, body lines) of .subckt cell in text (logical lines)."""
    cur, ports, body = False, None, []
    for line in logical_lines(text):
        tok = line.split()
        if not tok:
            continue
        key = tok[0].lower()
        if key == ".subckt" and len(tok) > 1 and tok[1].lower() == cell:
            cur, ports = True, [t for t in tok[2:] if "=" not in t]
        elif key == ".ends" and cur:
            return ports, body
        elif cur:
            body.append(line)
    raise MeasureError("subckt %s not found" % cell)


def amp_with_aid(text):
    """wur_amp copied as wur_amp_nz with the DC aid inductors added."""
    ports, body = subckt_lines(text, "wur_amp")
    nets = set()
    for line in body:
        tok = line.split()
        if tok and tok[0][:1].upper() in "XMCRLDVI":
            nets.update(t.upper() for t in tok[1:] if "=" not in t)
    for _, a, b in DC_AID:
        for n in (a, b):
            if n.upper() not in nets and n.upper() not in [p.upper() for p in ports]:
                raise MeasureError("net %s (for the DC aid) not found in wur_amp" % n)
    return "\n".join([".subckt wur_amp_nz " + " ".join(ports)] + body +
                     ["%s %s %s %s" % (nm, a, b, L_AID) for nm, a, b in DC_AID] + [".ends wur_amp_nz"]) + "\n"


def afe_copy(text, name, keep_amp_osc):
    """spice/wur_afe.spice as subckt `name` with VDET and VCTRL added as ports. With keep_amp_osc the
    amplifier is wur_amp_nz (DC aid); without, the amplifier and the oscillator are left out, VDET gets
    the amplifier's input capacitance, and every wire load left without a device is dropped."""
    lines, n_sub = [], 0
    for line in logical_lines(text):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt" and len(tok) > 1 and tok[1].lower() == "wur_afe":
            tok = [".subckt", name] + tok[2:] + list(EXPOSE)
            n_sub += 1
        elif key == ".ends":
            tok = [".ends", name]
        elif key.startswith("x") and tok[-1].lower() == "wur_amp":
            if not keep_amp_osc:
                continue
            tok[-1] = "wur_amp_nz"
        elif key.startswith("x") and tok[-1].lower() == "wur_osc" and not keep_amp_osc:
            continue
        lines.append(tok)
    if n_sub != 1:
        raise MeasureError("%s: found %d subckt wur_afe, need one" % (AFE, n_sub))
    if not keep_amp_osc:
        lines.insert(-1, ["xcin", "VDET", "AVSS", "cap_cmim", "w=12e-6", "l=12e-6", "m=%d" % CIN_UNITS])
        # drop wire loads whose net no device touches any more (VCTRL, NBIAS's line to the amplifier ...)
        used = {}
        for tok in lines[1:-1]:
            if tok[0][0].lower() == "c":
                continue
            for t in tok[1:]:
                if "=" not in t:
                    used[t.upper()] = 1
        ports = [t.upper() for t in lines[0][2:]]
        lines = [lines[0]] + [tok for tok in lines[1:-1] if tok[0][0].lower() != "c" or
                              all(n.upper() in used or n.upper() == "AVSS" for n in tok[1:3])] + [lines[-1]]
        missing = [p for p in ("RFIN", "VDET", "AVDD", "AVSS", "PD") if p not in ports]
        if missing:
            raise MeasureError("%s: ports %s missing" % (AFE, missing))
    return "\n".join(" ".join(t) for t in lines) + "\n"


def run(d, name, text):
    path = os.path.join(d, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(d, name + ".log")
    try:
        logtext = run_ngspice(path)
    except MeasureError as e:
        raise MeasureError("%s: %s" % (name, e)) from None
    if op_fell_back(logtext):
        raise MeasureError("%s: no DC operating point (the pseudo-transient fallback is not one), see %s"
                           % (name, log))
    return logtext


def front(hdr, net, stdcell, parts, body):
    lines = [".include %s" % hdr, ".include %s" % net]
    if stdcell:
        lines.append(".include %s" % stdcell)
    return lines + parts + ["vavdd avdd_s 0 {vdd}", "ravdd avdd_s avdd 1",
                            "vdvdd dvdd_s 0 {dvdd}", "rdvdd dvdd_s dvdd 1"] + body


def noise_decks(hdr, net, stdcell, parts, d):
    """The preset operating point deck, and the listening deck (given its .nodeset line)."""
    common = ["* the antenna's 50 ohm at the coil, no carrier; coil and RF pad at RFIN",
              "rsrc 0 ant 50", "xcoil ant rfin wur_coil", "xpad rfin avdd 0 wur_rfpad",
              "xafe avdd 0 rfin pd preset tap4 tap3 tap2 tap1 tap0 vdet vctrl wur_afe_nz",
              "xxing dvdd 0 pd_pin preset_l tap4 tap3 tap2 tap1 tap0 pd preset wur_xing",
              "vpd pd_src 0 0", "rpd pd_src pd_pin 50",
              "* the noise's input: a current at VDET (AC 1 A in the gain run only)",
              "iinj 0 vdet dc 0 ac 0"]
    pre = front(hdr, net, stdcell, parts, common + [
        "vpre pre_src 0 {dvdd}", "rpre pre_src preset_l 50",
        ".options sparse", ".control", "set num_threads=1", "op", "write %s/preset_op.raw all" % d,
        "quit", ".endc", ".end"])

    def listen(nodeset):
        return "\n".join(["* noise: the front end listening, .noise at VCTRL (design review R25)"] + front(
            hdr, net, stdcell, parts, common + [
                "vpre pre_src 0 0", "rpre pre_src preset_l 50", nodeset,
                "* KLU breaks .noise: Sparse 1.3", ".options sparse",
                ".control", "set num_threads=1", "op", "write %s/listen_op.raw all" % d,
                "noise v(vctrl) iinj %s 1" % NOISE, "setplot noise1", "write %s/noise.raw all" % d,
                "alter @iinj[acmag]=1", "ac %s" % NOISE, "write %s/gain.raw v(vctrl) v(vdet)" % d,
                "quit", ".endc", ".end"])) + "\n"
    return "\n".join(["* noise: the front end in preset, its operating point"] + pre) + "\n", listen


def step_deck(hdr, net, stdcell, parts, d):
    arf = 2 * np.sqrt(2 * 50 * 10 ** ((P_DBM - 30) / 10))
    body = ["* -60 dBm carrier (open-circuit peak of a 50-ohm source delivering it to a matched load)",
            "venv env 0 pwl(0 0 %g 0 %g 1)" % (T_ON, T_ON + T_EDGE),
            "brf rfsrc 0 v = %.6g * v(env) * sin(2 * pi * %g * time)" % (arf, FC),
            "rsrc rfsrc ant 50", "xcoil ant rfin wur_coil", "xpad rfin avdd 0 wur_rfpad",
            "xfe avdd 0 rfin pd preset tap4 tap3 tap2 tap1 tap0 vdet vctrl wur_afe_det",
            "* the power-down pin low, through the kit's buffer as in wur_xing",
            "vpd pd_src 0 0", "rpd pd_src pd_pin 50", "xbpd pd pd_pin dvdd 0 sg13g2_buf_1",
            ".save v(vdet) v(rfin)",
            ".control", "set num_threads=1",
            "tran 10n %g 0 2n" % STOP, "write %s/step.raw v(vdet) v(rfin)" % d, "rusage all",
            "quit", ".endc", ".end"]
    return "\n".join(["* noise: VDET step at %g dBm through coil, pad, wur_bias and wur_det" % P_DBM] +
                     front(hdr, net, stdcell, parts, body)) + "\n"


# the kit's poly resistors that bias the detector's gates (rhigh since design review R21; rppd before)
GATE_RES = ("rhigh", "rppd")


def det_groups(text):
    """{instance name (lower case) of wur_det: group} by connection."""
    ports, body = subckt_lines(text, "wur_det")
    inst = []
    for line in body:
        tok = line.split()
        if not tok or tok[0][0].lower() not in "xmr":
            continue
        nodes = [t for t in tok[1:] if "=" not in t]
        inst.append((tok[0].lower(), [n.upper() for n in nodes[:-1]], nodes[-1].lower()))
    rf_gates = set()
    for name, nodes, model in inst:
        if model == "cap_cmim" and "RFIN" in nodes:
            rf_gates.update(n for n in nodes if n != "RFIN")
    # resistors by chain: nets that only resistors touch (their joints) join them into one chain;
    # a chain with an end on an RF gate biases that gate (gateres), any other is a mirror's source
    # degeneration and counts with the sinks
    touched = {}
    for name, nodes, model in inst:
        for n in set(nodes):
            touched.setdefault(n, set()).add(model in GATE_RES)
    joint = {n for n, kinds in touched.items() if kinds == {True} and n not in {p.upper() for p in ports}}
    chain = {name: name for name, nodes, model in inst if model in GATE_RES}

    def root(x):
        while chain[x] != x:
            x = chain[x]
        return x
    by_joint = {}
    for name, nodes, model in inst:
        if model in GATE_RES:
            for n in nodes[:2]:
                if n in joint:
                    by_joint.setdefault(n, []).append(name)
    for names in by_joint.values():
        for other in names[1:]:
            chain[root(other)] = root(names[0])
    gate_chains = {root(name) for name, nodes, model in inst
                   if model in GATE_RES and any(n in rf_gates for n in nodes[:2])}
    groups = {}
    for name, nodes, model in inst:
        if model in GATE_RES:
            groups[name] = "gateres" if root(name) in gate_chains else "sinks"
        elif model.startswith("sg13_lv_") and len(nodes) == 4:
            gate = nodes[1]
            if gate in rf_gates:
                groups[name] = "followers"
            elif gate in ("IDET1", "IDET2"):
                groups[name] = "sinks"
            else:
                groups[name] = "detother"
        else:
            groups[name] = "detother"
    for g in ("gateres", "followers", "sinks"):
        if g not in groups.values():
            raise MeasureError("wur_det: no device found for the group %s" % g)
    return groups


def group_of(path, det):
    parts = path.split(".")
    if len(parts) >= 3 and parts[0] == "xafe":
        cell = parts[1]
        if cell == "xbias":
            return "bias"
        if cell == "xamp":
            return "amp"
        if cell == "xosc":
            return "osc"
        if cell == "xdet":
            g = det.get(parts[2])
            if g is None:
                raise MeasureError("detector device %s not found in wur_det" % path)
            return g
    return "other"


GROUPS = ("bias", "gateres", "followers", "sinks", "detother", "amp", "osc", "other")
MUST_NOISE = ("bias", "gateres", "followers", "sinks", "amp")


def main():
    hdr, net, d = bench_env_or_exit("noise")
    root = os.getcwd()
    stdcell_path = kit_stdcell_spice()
    try:
        text = open(net).read()
        header = open(hdr).read()
        kinds = netlist_kind(text, os.path.join(root, "build", "xschem"))
        afe = open(os.path.join(root, AFE)).read()
        common = []
        for f in ("spice/coil.spice", "spice/wur_rfpad.spice", "spice/wur_xing.spice"):
            common += ["* ---- %s" % f, open(os.path.join(root, f)).read()]
        parts_nz = common + ["* ---- %s as wur_afe_nz (VDET, VCTRL as ports; the amplifier with its DC aid)" % AFE,
                             afe_copy(afe, "wur_afe_nz", True), amp_with_aid(text)]
        parts_d = common + ["* ---- %s as wur_afe_det (no amplifier or oscillator; VDET loaded by C_in)" % AFE,
                            afe_copy(afe, "wur_afe_det", False)]
        det = det_groups(text)
        for c in CELLS:
            subckt_lines(text, c)
        if not os.path.isfile(stdcell_path):
            raise MeasureError("kit stdcell netlist not found: %s" % stdcell_path)
        put_kit_spiceinit(d)
    except (OSError, MeasureError) as e:
        die(str(e))
    stdcell = None if "sg13g2_stdcell.spice" in header else stdcell_path
    pre, listen = noise_decks(hdr, net, stdcell, parts_nz, d)
    try:
        run(d, "noise_preset", pre)
        op = read_raw(os.path.join(d, "preset_op.raw"))
        log = run(d, "noise_listen", listen(op_nodeset(op)))
        if "Using SPARSE 1.3" not in log or "Using KLU" in log:
            raise MeasureError("the noise run did not use Sparse 1.3 (KLU breaks .noise)")
        f, vectors = read_noise_raw(os.path.join(d, "noise.raw"))
        dev, total = device_psd(vectors)
        g = read_raw(os.path.join(d, "gain.raw"))
        gf = np.real(g["frequency"])
        gain = np.abs(g["v(vctrl)"] / g["v(vdet)"])
        if gf.shape != f.shape or np.any(np.abs(gf - f) > 1e-6 * f):
            raise MeasureError("the gain run's frequencies differ from the noise run's")
        g_mid = float(np.max(gain))
        lop = read_raw(os.path.join(d, "listen_op.raw"))
        vctrl_l = float(np.real(vector(lop, "v(vctrl)"))[0])
        vdet_l = float(np.real(vector(lop, "v(vdet)"))[0])
        by_group = {k: np.zeros_like(total) for k in GROUPS}
        by_dev = {}
        for name, psd in dev.items():
            path = instance_path(name)
            by_group[group_of(path, det)] += psd
            by_dev[path] = by_dev.get(path, 0.0) + psd
        hp = highpass_weight
        sig_pair = group_sigmas(f, {"total": total}, pair_weight, g_mid)["total"]
        sig_chip = group_sigmas(f, {"total": total}, lambda x: chip_weight(x) * hp(x, HP_CHIP), g_mid)["total"]
        shares = group_sigmas(f, by_group, pair_weight, g_mid)
        # every part that must make noise does: a silent group means a model or a grouping that
        # failed (the kit's rppd must make thermal noise, its MOS channel and flicker noise)
        silent = [k for k in MUST_NOISE if not shares[k] > 0]
        if silent:
            raise MeasureError("no noise from %s: a model without noise or a grouping that found nothing"
                               % ", ".join(silent))
        devs = group_sigmas(f, {re.sub(r"[^a-z0-9_]", "_", k): v for k, v in by_dev.items()}, pair_weight, g_mid)
        dens = {fx: float(np.sqrt(np.exp(np.interp(np.log(fx), np.log(f), np.log(total))))) / g_mid
                for fx in DENS_AT}

        run(d, "noise_step", step_deck(hdr, net, stdcell, parts_d, d))
        s = read_raw(os.path.join(d, "step.raw"))
        t = np.real(s["time"])
        step, drift = settled_step(t, vector(s, "v(vdet)"), OFF, ON)
        steplog = open(os.path.join(d, "noise_step.log")).read()
    except (OSError, MeasureError, KeyError) as e:
        die(str(e))
    pts = re.search(r"Transient timepoints\s*=\s*(\d+)", steplog)
    its = re.search(r"Transient iterations\s*=\s*(\d+)", steplog)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        nmos = mos_count(listen("").replace(".include %s" % net, text))
    except MeasureError:
        nmos = -1
    print("simulated: %s; .noise of the front end listening (PRESET low, loaded by wur_osc), output VCTRL "
          "referred to VDET by the band's peak gain; VDET step at %g dBm through coil, pad, wur_bias, wur_det "
          "into C_in" % (", ".join("%s %s" % kv for kv in kinds.items()), P_DBM))
    lead = sorted(devs.items(), key=lambda kv: -kv[1])[:8]
    print("leading devices (pair sigma, uV at VDET): " + "; ".join("%s %.2f" % (k, v * 1e6) for k, v in lead))
    print("d_uv = %.2f" % (step * 1e6))
    print("d_drift_uv = %.3f" % (drift * 1e6))
    print("sigma_uv = %.3f" % (sig_pair * 1e6))
    print("dsigma = %.3f" % (step / sig_pair))
    print("sigma_chip_uv = %.3f" % (sig_chip * 1e6))
    for k in GROUPS:
        print("sigma_%s_uv = %.3f" % (k, shares[k] * 1e6))
    print("gain_mid = %.3f" % g_mid)
    for fx in DENS_AT:
        print("density_%dk_nv = %.1f" % (fx / 1e3, dens[fx] * 1e9))
    print("vctrl_listen_v = %.4f" % vctrl_l)
    print("vdet_listen_v = %.4f" % vdet_l)
    if nmos >= 0:
        print("mos_count = %d" % nmos)
    if pts:
        print("step_points = %s" % pts.group(1))
    if its:
        print("step_iterations = %s" % its.group(1))
    print("cpu_s = %.2f" % (cpu.ru_utime + cpu.ru_stime))


if __name__ == "__main__":
    main()
