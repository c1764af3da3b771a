"""Helpers the command benches share: SPICE logical lines, the kit's .spiceinit in a run folder, the kit's
standard-cell netlist and a .nodeset from an operating point."""
from __future__ import annotations

import os
import re
import subprocess
import sys

from . import MeasureError


def logical_lines(text: str) -> list[str]:
    """SPICE lines with their '+' continuations joined."""
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def put_kit_spiceinit(d: str) -> None:
    """Copy the kit's .spiceinit (it loads the PSP and r3_cmc models through OSDI) into run folder d
    unless one is there, and set PDK, through which it finds the models. Raises if the kit has none."""
    if not os.path.isfile(os.path.join(d, ".spiceinit")):
        init = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
        if not os.path.isfile(init):
            raise MeasureError(f"kit .spiceinit not found: {init}")
        with open(init) as src, open(os.path.join(d, ".spiceinit"), "w") as dst:
            dst.write(src.read())
    os.environ["PDK"] = "ihp-sg13g2"


def op_fell_back(log: str) -> bool:
    """True where an ngspice log shows that the DC operating point was not found by Newton, gmin or
    source stepping and came from ngspice's last resort, the pseudo-transient ("Transient op"). That
    point is where a ramp stopped, not a solution: nodes held by picoamperes are still moving there."""
    return bool(re.search(r"source stepping failed", log)) and "Transient op" in log


def run_ngspice(path: str) -> str:
    """Run ngspice in batch mode on the deck at path, in the deck's folder, its output in the log beside
    it (NAME.sp -> NAME.log); return the log's text. Raises MeasureError when ngspice exits non-zero or
    its log has a line starting with 'error'."""
    log = os.path.splitext(path)[0] + ".log"
    with open(log, "w") as lf:
        rc = subprocess.call(["ngspice", "-b", path], stdout=lf, stderr=subprocess.STDOUT,
                             cwd=os.path.dirname(os.path.abspath(path)))
    with open(log) as f:
        text = f.read()
    if rc != 0 or re.search(r"^\s*error", text, re.I | re.M):
        raise MeasureError("ngspice failed (exit %d), see %s" % (rc, log))
    return text


def bench_env() -> tuple[str, str, str]:
    """A command bench's SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR as absolute paths, the run
    folder made; raises MeasureError if one is not set."""
    paths = []
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        v = os.environ.get(k)
        if not v:
            raise MeasureError("%s is not set" % k)
        paths.append(os.path.abspath(v))
    os.makedirs(paths[2], exist_ok=True)
    return paths[0], paths[1], paths[2]


def bench_env_or_exit(bench: str) -> tuple[str, str, str]:
    """bench_env() for a command bench's main: where a variable is missing it prints
    "BENCH: error: ..." and exits with status 1, as the benches' own errors do."""
    try:
        return bench_env()
    except MeasureError as e:
        print("%s: error: %s" % (bench, e), file=sys.stderr)
        sys.exit(1)


def kit_stdcell_spice() -> str:
    """The kit's standard-cell SPICE netlist (the benches' crossing cells come from it)."""
    return os.path.join(os.environ.get("PDK_ROOT", ""),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def op_nodeset(op: dict) -> str:
    """A .nodeset line of every node voltage of an operating point read by wur.raw.read_raw (currents,
    device-internal nodes and the sweep vector left out); a point with no node voltage fails."""
    vals = []
    for k, v in op.items():
        if k.startswith("i(") or "#" in k or k in ("frequency", "time", "v-sweep"):
            continue
        node = k[2:-1] if k.startswith("v(") else k
        vals.append("v(%s)=%.6g" % (node, float(v[0].real)))
    if not vals:
        raise MeasureError("the operating point holds no node voltages")
    return ".nodeset " + " ".join(vals)
