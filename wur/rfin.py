"""The detector's RF input at the carrier: admittance, gate RF and the netlists they come from.

The rfin bench (benches/rfin.py) simulates coil, RF pad, wur_bias and wur_det in one AC run, three
times side by side: with the detector as the benches simulate it (SIGNOFF_NETLIST), as Magic fully
extracted it, and as its schematic. These functions build the copies and turn the AC vectors into
figures:

  Y   = I / V                  the admittance into the detector's RFIN port (current through a 0-V
                               probe source in series with the port, voltage at the port)
  C   = Im(Y) / (2 pi f),  G = Re(Y)
  err = 100 (x_sim - x_ref) / x_ref     in percent; positive where the simulated netlist reads high
  Vpk = sqrt(8 R P)            the open-circuit peak voltage of a source of resistance R that
                               delivers P into a matched load (-60 dBm, 50 Ohm: 0.632 mV)

draws the gates' RF against frequency (800 to 940 MHz) from the sweeps (rfin_sweep.csv) of rfin runs;
doc/gate_rf.png is the tt, slow_cold and fast_hot runs of `signoff sim signoff/wur.toml rfin --corner C
--samples 0 --out build/signoff/rfin_C`:

    python3 -m wur.rfin plot OUT.png RUN_DIR [RUN_DIR ...]
"""
from __future__ import annotations

import math
import os
import sys

import numpy as np

from . import MeasureError
from .netlist import logical_lines


def admittance(f: float, v: complex, i: complex) -> tuple[float, float]:
    """(C in F, G in S) of the admittance i / v at frequency f; v and i are complex phasors."""
    if not (f > 0 and math.isfinite(f)):
        raise MeasureError("frequency %r is not a positive number" % f)
    if v == 0 or not (np.isfinite(v) and np.isfinite(i)):
        raise MeasureError("no voltage (or a non-finite phasor) at the port: no admittance")
    y = complex(i) / complex(v)
    return y.imag / (2 * math.pi * f), y.real


def err_pct(sim: float, ref: float) -> float:
    """Error of sim against ref in percent (positive when sim is higher)."""
    if ref == 0 or not (math.isfinite(ref) and math.isfinite(sim)):
        raise MeasureError("no reference value (%r) to take an error against" % ref)
    return 100.0 * (sim - ref) / abs(ref)


def source_vpk(p_dbm: float, r_ohm: float = 50.0) -> float:
    """Open-circuit peak voltage of a source of resistance r_ohm whose available power is p_dbm."""
    if r_ohm <= 0:
        raise MeasureError("source resistance %r is not positive" % r_ohm)
    return math.sqrt(8.0 * r_ohm * 1e-3 * 10 ** (p_dbm / 10.0))


def at_freq(f: np.ndarray, x: np.ndarray, f0: float, rtol: float = 1e-9) -> complex:
    """The value of x at the point whose frequency is f0 (a point of the sweep, not interpolated)."""
    f = np.real(np.asarray(f))
    hit = np.nonzero(np.abs(f - f0) <= rtol * f0)[0]
    if len(hit) != 1:
        raise MeasureError("the sweep has %d points at %.6g Hz, need one" % (len(hit), f0))
    return complex(np.asarray(x)[hit[0]])


def peak(f: np.ndarray, mag: np.ndarray) -> tuple[float, float]:
    """(frequency, value) of the largest magnitude; it must lie inside the sweep, not at an end."""
    f = np.real(np.asarray(f))
    mag = np.abs(np.asarray(mag))
    if len(f) < 3 or len(f) != len(mag):
        raise MeasureError("a sweep of %d points (%d values) has no peak" % (len(f), len(mag)))
    k = int(np.argmax(mag))
    if k == 0 or k == len(f) - 1:
        raise MeasureError("the largest value lies at the sweep's end (%.6g Hz): no peak inside" % f[k])
    return float(f[k]), float(mag[k])


def subckt_block(text: str, cell: str) -> list[str]:
    """The lines of .subckt cell ... .ends (continuations joined); raises if absent or unended."""
    out, inside = [], False
    for line in logical_lines(text):
        tok = line.split()
        key = tok[0].lower() if tok else ""
        if not inside and key == ".subckt" and len(tok) > 1 and tok[1].lower() == cell.lower():
            inside = True
        if inside:
            out.append(line)
            if key == ".ends":
                return out
    raise MeasureError(("no .ends for .subckt %s" if inside else "no .subckt %s") % cell)


def renamed(block: list[str], new: str) -> list[str]:
    """A .subckt block under another name (its .ends too); nested .subckt blocks are refused."""
    if sum(1 for ln in block if ln.split()[:1] and ln.split()[0].lower() == ".subckt") != 1:
        raise MeasureError("a nested .subckt: can't rename one cell of it")
    out = []
    for ln in block:
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt":
            tok[1] = new
            ln = " ".join(tok)
        elif tok and tok[0].lower() == ".ends":
            ln = ".ends " + new
        out.append(ln)
    return out


def ports(block: list[str]) -> list[str]:
    """The port names of a .subckt block (parameters left out)."""
    return [t for t in block[0].split()[2:] if "=" not in t]


def instance_count(block: list[str]) -> dict[str, int]:
    """Instances in a .subckt body by kind: MOS, cap_cmim, resistor segments (rppd, rhigh, rsil),
    parasitic C; the resistor segments are the r3_cmc devices that cost as much as a MOS."""
    n = {"mos": 0, "cmim": 0, "res": 0, "c": 0}
    for ln in block[1:-1]:
        tok = ln.lower().split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0][0] == "c":
            n["c"] += 1
        elif tok[0][0] == "x":
            names = [t for t in tok[1:] if "=" not in t]
            model = names[-1] if names else ""
            if model.startswith("sg13_"):
                n["mos"] += 1
            elif model == "cap_cmim":
                n["cmim"] += 1
            elif model in ("rppd", "rhigh", "rsil"):
                n["res"] += 1
    return n


def write_sweep(path: str, f: np.ndarray, cols: dict[str, np.ndarray]) -> None:
    """A CSV of magnitudes against frequency (Hz), one column a curve."""
    names = list(cols)
    with open(path, "w") as fh:
        fh.write(",".join(["freq_hz"] + names) + "\n")
        for k in range(len(f)):
            fh.write(",".join(["%.6g" % np.real(f[k])] + ["%.6g" % abs(cols[c][k]) for c in names]) + "\n")


def read_sweep(path: str) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """The CSV that write_sweep wrote; raises on a missing or garbled file."""
    try:
        lines = [ln.strip() for ln in open(path) if ln.strip()]
    except OSError as e:
        raise MeasureError("sweep %s can't be read: %s" % (path, e)) from e
    if len(lines) < 2:
        raise MeasureError("sweep %s holds no points" % path)
    head = lines[0].split(",")
    if head[0] != "freq_hz":
        raise MeasureError("sweep %s: no freq_hz column" % path)
    try:
        data = np.array([[float(x) for x in ln.split(",")] for ln in lines[1:]])
    except ValueError as e:
        raise MeasureError("sweep %s: garbled value" % path) from e
    if data.ndim != 2 or data.shape[1] != len(head):
        raise MeasureError("sweep %s: rows of unequal length" % path)
    return data[:, 0], {h: data[:, i] for i, h in enumerate(head[1:], 1)}


def plot(out: str, runs: list[str]) -> None:
    """doc/gate_rf.png: each run's gate RF (V/V of source) against frequency, simulated netlist."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=90)
    lo, hi, top = 800e6, 940e6, 0.0
    for n, d in enumerate(runs):
        f, cols = read_sweep(os.path.join(d, "rfin_sweep.csv"))
        corner = open(os.path.join(d, "rfin_corner.txt")).read().strip() if os.path.isfile(
            os.path.join(d, "rfin_corner.txt")) else os.path.basename(os.path.normpath(d))
        for key, style in (("g1_sim", "-"), ("g2_sim", "--")):
            if key not in cols:
                raise MeasureError("sweep of %s has no %s" % (d, key))
            ax.plot(f / 1e6, cols[key], style, color="C%d" % n, lw=1.2,
                    label="%s %s" % (corner, "G1" if key == "g1_sim" else "G2"))
            top = max(top, float(np.max(cols[key][(f >= lo) & (f <= hi)])))
    ax.set_ylim(0, 1.1 * top)
    ax.axvline(868.3, color="0.6", lw=0.8)
    ax.set_xlim(lo / 1e6, hi / 1e6)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("gate RF per volt of source (V/V)")
    ax.set_title("wur_det gates' RF: coil, pad, bias, detector (reduced extraction, rfin bench)", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or argv[0] != "plot":
        print("usage: " + next(ln.strip() for ln in __doc__.splitlines() if "-m wur.rfin plot" in ln), file=sys.stderr)
        return 2
    try:
        plot(argv[1], argv[2:])
    except (OSError, MeasureError) as e:
        print("rfin: error: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
