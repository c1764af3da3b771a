"""Short benches at the specification's crossings, outside CI (make crossings).

The specification asks, before the corners count as closed, for each block's shortest bench once at the
crossings its ranges allow: slow and cold; fast and hot at low supply; passives against transistors.
signoff's corners are the locked three, and an included corner would run every row there in CI, so this
module makes each crossing's model header from the kit's corner libraries the way `signoff sim` writes
a corner's header (MOS, resistor, capacitor, HBT and diode sections, the bond pad, the options and
includes of signoff/wur.toml's [spice], temperature, vdd and dvdd), and runs the benches of
signoff/wur.toml with the environment that signoff gives them:

- a command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST (the leaf cells' schematic netlists, [library]
  schematic, as `signoff sim --schematic` gives them: the drawn cells' extracted netlists are not used),
  SIGNOFF_DIR,
  SIGNOFF_CORNER, _PROCESS, _VDD, _TEMP, _SEED, _DVDD, PDK_ROOT; its stdout is command.log;
- a deck bench: run.sp = the header, `.include cells.spice`, the deck with every `.include $ROOT/...`
  inlined and $ROOT replaced by the project root, then the corner's vdd and dvdd; ngspice's output is
  run.log, then the bench's post script runs in the project root on that folder (post.log).

Every figure ("name = number") goes into figures.csv with the run that made it; a bench that fails,
times out or prints no figure is recorded as failed with its reason, never left out.

    python3 -m wur.crossings [--out build/crossings] [--only NAME,...] [--benches amp_loop,step,start,pd] [-j 2]
"""
from __future__ import annotations

import argparse
import csv
import hashlib
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from . import MeasureError
from .netlist import logical_lines

KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models"
STDCELL = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
SEED = 1                                    # the seed signoff gives a run that is not a mismatch sample
BENCHES = ("amp_loop", "step", "start", "pd")


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str
    about: str


# The specification's crossings (Port contract: 1.08 to 1.32 V, 0 to 85 C).
CROSSINGS = {c.name: c for c in (
    Crossing("ss_cold_typ", "ss", 1.08, 0, "typ", "typ", "typ",
             "slow and cold at low supply with typical passives (slow_cold has worst-case ones)"),
    Crossing("ff_hot_low", "ff", 1.08, 85, "bcs", "bcs", "bcs",
             "fast and hot at low supply (fast_hot at 1.08 V instead of 1.32 V)"),
    Crossing("ss_pass_bcs", "ss", 1.2, 27, "bcs", "bcs", "typ",
             "slow transistors, best-case (low) resistors and capacitors, 1.2 V, 27 C"),
    Crossing("ff_pass_wcs", "ff", 1.2, 27, "wcs", "wcs", "typ",
             "fast transistors, worst-case (high) resistors and capacitors, 1.2 V, 27 C"),
    # signoff's own corners (signoff/wur.limits.toml), run only to check this runner against `signoff sim`
    Crossing("tt", "tt", 1.2, 27, "typ", "typ", "typ", "signoff's tt corner (the runner's check)"),
    Crossing("slow_cold", "ss", 1.08, 0, "wcs", "wcs", "wcs", "signoff's slow_cold corner (the runner's check)"),
    Crossing("fast_hot", "ff", 1.32, 85, "bcs", "bcs", "bcs", "signoff's fast_hot corner (the runner's check)"),
)}
DEFAULT = ("ss_cold_typ", "ff_hot_low", "ss_pass_bcs", "ff_pass_wcs")


def header(c: Crossing, pdk_root: str, options: str, includes: list[str]) -> str:
    """The model header of crossing c, in the form of the header that `signoff sim` writes for a corner."""
    if c.process not in PROCESSES:
        raise MeasureError(f"process {c.process!r} is not one of {PROCESSES}")
    for what, v in (("res", c.res), ("cap", c.cap), ("hbt", c.hbt)):
        if v not in PASSIVES:
            raise MeasureError(f"{what} corner {v!r} is not one of {PASSIVES}")
    models = os.path.join(pdk_root, KIT, MODELS)
    if not os.path.isdir(models):
        raise MeasureError(f"the kit's models are not in {models}")
    dio = {"tt": "tt", "ss": "ss", "ff": "ff"}.get(c.process, "tt")
    lines = [f"* {c.name}: {c.about}",
             f".lib {models}/cornerMOSlv.lib mos_{c.process}",
             f".lib {models}/cornerMOShv.lib mos_{c.process}",
             f".lib {models}/cornerRES.lib res_{c.res}",
             f".lib {models}/cornerCAP.lib cap_{c.cap}",
             f".lib {models}/cornerHBT.lib hbt_{c.hbt}",
             f".lib {models}/cornerDIO.lib dio_{dio}",
             f".include {models}/sg13g2_bondpad.lib",
             f".option seed={SEED} {options}".rstrip(),
             f".temp {c.temp:g}",
             f".param vdd={c.vdd:g}",
             f".param dvdd={c.vdd:g}"]
    lines += [f'.include "{p.replace("$PDK_ROOT", pdk_root)}"' for p in includes]
    return "\n".join(lines) + "\n"


def expand(path: str, root: str, seen: tuple[str, ...] = ()) -> str:
    """Deck text with every `.include $ROOT/...` inlined (recursively) and $ROOT replaced by root (the
    d_cosim model names the logic's file inside a string, where ngspice expands nothing)."""
    if path in seen:
        raise MeasureError(f"include loop at {path}")
    try:
        text = open(path).read()
    except OSError as e:
        raise MeasureError(f"can't read {path}: {e}") from e
    out = []
    for line in text.splitlines():
        m = re.match(r"\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.I)
        if m:
            out.append(f"* ---- {m.group(1)}")
            out.append(expand(os.path.join(root, m.group(1)), root, seen + (path,)))
        else:
            out.append(line.replace("$ROOT", root))
    return "\n".join(out)


def join_deck(hdr: str, deck: str, c: Crossing) -> str:
    """run.sp of a deck bench: header, the cells, the deck (its own .end moved last), vdd and dvdd."""
    lines = deck.splitlines()
    ends = [i for i, l in enumerate(lines) if l.strip().lower() == ".end"]
    if len(ends) != 1:
        raise MeasureError(f"the deck has {len(ends)} .end lines, not one")
    body = lines[:ends[0]] + lines[ends[0] + 1:]
    return (hdr + ".include cells.spice\n" + "\n".join(body) + "\n"
            + f".param vdd={c.vdd:g}\n.param dvdd={c.vdd:g}\n.end\n")


_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text: str) -> dict[str, float]:
    """The "name = number" lines of a bench's output. A name printed twice with different values, a
    value that is not a finite number, or no figure at all raises."""
    got: dict[str, float] = {}
    for line in text.splitlines():
        m = _FIG.match(line)
        if not m:
            continue
        name, raw = m.group(1), m.group(2)
        try:
            v = float(raw)
        except ValueError as e:
            raise MeasureError(f"figure {name} = {raw!r} is not a number") from e
        if v != v or v in (float("inf"), float("-inf")):
            raise MeasureError(f"figure {name} = {raw} is not finite")
        if name in got and got[name] != v:
            raise MeasureError(f"figure {name} printed twice: {got[name]} and {v}")
        got[name] = v
    if not got:
        raise MeasureError("the bench printed no figure")
    return got


def cells_netlist(config: dict, root: str) -> str:
    """The leaf cells' schematic netlists, one after the other (SIGNOFF_NETLIST)."""
    lib = config.get("library", {})
    cells, pattern = lib.get("cells"), lib.get("schematic")
    if not cells or not pattern:
        raise MeasureError("signoff/wur.toml has no [library] cells and schematic")
    parts = []
    for cell in cells:
        path = os.path.join(root, pattern.replace("{cell}", cell))
        try:
            text = open(path).read()
        except OSError as e:
            raise MeasureError(f"netlist of {cell} can't be read (make netlist): {e}") from e
        if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I):
            raise MeasureError(f"{path} holds no .subckt {cell}")
        parts.append(f"* {cell}\n{text.strip()}\n")
    return "* the leaf cells' schematic netlists\n" + "\n".join(parts)


def kit_cells(deck: str, library: str) -> str:
    """The kit stdcells that deck instantiates (an X line naming sg13g2_*), copied from the kit's stdcell
    netlist library, as signoff adds them to a deck bench's cells.spice. Raises on a cell the library
    lacks."""
    used = []
    for line in logical_lines(deck):
        tok = [t for t in line.split() if "=" not in t]
        if len(tok) > 1 and tok[0][:1].lower() == "x" and tok[-1].lower().startswith("sg13g2_"):
            if tok[-1].lower() not in used:
                used.append(tok[-1].lower())
    out = []
    for cell in used:
        m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", library, re.S | re.M | re.I)
        if not m:
            raise MeasureError(f"the kit's stdcell library has no {cell}")
        out.append(f"* {cell}\n{m.group(0)}\n")
    return "\n".join(out)


def _env(c: Crossing, d: str, pdk_root: str) -> dict[str, str]:
    env = dict(os.environ)
    env.update(SIGNOFF_HEADER=os.path.join(d, "header.spice"), SIGNOFF_NETLIST=os.path.join(d, "cells.spice"),
               SIGNOFF_DIR=d, SIGNOFF_CORNER=c.name, SIGNOFF_PROCESS=c.process, SIGNOFF_VDD=f"{c.vdd:g}",
               SIGNOFF_TEMP=f"{c.temp:g}", SIGNOFF_SEED=str(SEED), SIGNOFF_DVDD=f"{c.vdd:g}",
               PDK_ROOT=pdk_root, PDK=KIT)
    return env


def _spiceinit(d: str, pdk_root: str) -> None:
    src = os.path.join(pdk_root, KIT, "libs.tech/ngspice/.spiceinit")
    try:
        text = open(src).read()
    except OSError as e:
        raise MeasureError(f"kit .spiceinit not found: {src}") from e
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(text)


DESIGN_FILES = ("spice", "benches")          # the levels above the cells and the benches, read by the runs themselves


def design_hash(cells: str, root: str) -> str:
    """12 hex digits of SHA-1 over the cells' netlists and every file under DESIGN_FILES: the design a
    run simulated, so that figures made while the design changes can be told apart."""
    h = hashlib.sha1(cells.encode())
    for sub in DESIGN_FILES:
        base = os.path.join(root, sub)
        if not os.path.isdir(base):
            raise MeasureError(f"{base} is not a folder")
        for name in sorted(os.listdir(base)):
            p = os.path.join(base, name)
            if os.path.isfile(p):
                h.update(name.encode() + b"\0" + open(p, "rb").read())
    return h.hexdigest()[:12]


def run_bench(bench: dict, c: Crossing, out: str, root: str, config: dict, pdk_root: str, cells: str) -> dict:
    """Run one bench at one crossing on the cells' netlists given (read once for the whole sweep).
    Returns {crossing, bench, status, reason, figures, folder}."""
    name = bench["name"]
    d = os.path.abspath(os.path.join(out, c.name, name))
    os.makedirs(d, exist_ok=True)
    for f in os.listdir(d):
        p = os.path.join(d, f)
        if os.path.isfile(p) or os.path.islink(p):
            os.remove(p)
    res = {"crossing": c.name, "bench": name, "folder": os.path.relpath(d, root), "figures": {}}
    spice = config.get("spice", {})
    timeout = 60 * float(bench.get("minutes", 30))
    env = _env(c, d, pdk_root)
    try:
        hdr = header(c, pdk_root, spice.get("options", ""), list(spice.get("include", [])))
        with open(os.path.join(d, "header.spice"), "w") as f:
            f.write(hdr)
        if "command" in bench:
            with open(os.path.join(d, "cells.spice"), "w") as f:
                f.write(cells)
            log = os.path.join(d, "command.log")
            with open(log, "w") as lf:
                rc = subprocess.call(["bash", "-e", "-o", "pipefail", "-c", bench["command"]], cwd=root, env=env,
                                     stdout=lf, stderr=subprocess.STDOUT, timeout=timeout)
            text = open(log).read()
            if rc != 0:
                raise MeasureError(f"the bench exited {rc}: " + _last_error(text))
        elif "deck" in bench:
            _spiceinit(d, pdk_root)
            deck = expand(os.path.join(root, bench["deck"]), root)
            try:
                library = open(os.path.join(pdk_root, KIT, STDCELL)).read()
            except OSError as e:
                raise MeasureError(f"the kit's stdcell netlists can't be read: {e}") from e
            with open(os.path.join(d, "cells.spice"), "w") as f:
                f.write(cells + "\n" + kit_cells(deck, library))
            with open(os.path.join(d, "run.sp"), "w") as f:
                f.write(join_deck(hdr, deck, c))
            with open(os.path.join(d, "run.log"), "w") as lf:
                rc = subprocess.call(["ngspice", "-b", "run.sp"], cwd=d, env=env, stdout=lf,
                                     stderr=subprocess.STDOUT, timeout=timeout)
            text = open(os.path.join(d, "run.log")).read()
            if rc != 0 or re.search(r"^\s*error", text, re.I | re.M):
                raise MeasureError(f"ngspice exited {rc}: " + _last_error(text))
            if "post" in bench:
                with open(os.path.join(d, "post.log"), "w") as lf:
                    rc = subprocess.call(["bash", "-e", "-o", "pipefail", "-c", bench["post"]], cwd=root, env=env,
                                         stdout=lf, stderr=subprocess.STDOUT, timeout=600)
                post = open(os.path.join(d, "post.log")).read()
                if rc != 0:
                    raise MeasureError(f"the post script exited {rc}: " + _last_error(post))
                text += "\n" + post
        else:
            raise MeasureError("the bench has neither command nor deck")
        res["figures"] = figures(text)
        res["status"], res["reason"] = "ok", ""
    except subprocess.TimeoutExpired:
        res["status"], res["reason"] = "failed", f"timed out after {timeout:g} s"
    except (MeasureError, OSError) as e:
        res["status"], res["reason"] = "failed", str(e)
    return res


def _last_error(text: str) -> str:
    lines = [l.strip() for l in text.splitlines() if re.search(r"error|fail", l, re.I)]
    return lines[-1] if lines else "no error line"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m wur.crossings", description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", default="build/crossings")
    ap.add_argument("--only", default=",".join(DEFAULT), help="crossings, with commas: " + ", ".join(CROSSINGS))
    ap.add_argument("--benches", default=",".join(BENCHES))
    ap.add_argument("--config", default="signoff/wur.toml")
    ap.add_argument("-j", type=int, default=2, help="benches side by side (each runs one ngspice at a time)")
    a = ap.parse_args(argv)
    root = os.getcwd()
    pdk_root = os.environ.get("PDK_ROOT", "")
    try:
        with open(a.config, "rb") as f:
            config = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        print(f"crossings: {a.config} can't be read: {e}", file=sys.stderr)
        return 2
    benches = {b["name"]: b for b in config.get("bench", [])}
    wanted = [b for b in a.benches.split(",") if b]
    names = [n for n in a.only.split(",") if n]
    bad = [b for b in wanted if b not in benches] + [n for n in names if n not in CROSSINGS]
    if bad:
        print(f"crossings: unknown bench or crossing: {', '.join(bad)}", file=sys.stderr)
        return 2
    try:
        cells = cells_netlist(config, root)
        design = design_hash(cells, root)
    except MeasureError as e:
        print(f"crossings: {e}", file=sys.stderr)
        return 2
    jobs = [(benches[b], CROSSINGS[n]) for n in names for b in wanted]
    with ThreadPoolExecutor(max_workers=max(1, a.j)) as pool:
        results = list(pool.map(lambda j: run_bench(j[0], j[1], a.out, root, config, pdk_root, cells), jobs))
    try:
        after = design_hash(cells_netlist(config, root), root)
    except MeasureError as e:
        after = f"unreadable ({e})"
    if after != design:
        # the levels above the cells (or the cells' netlists) changed while the benches ran: no figure
        # can be said to come from one design
        for r in results:
            r["status"], r["reason"] = "failed", f"the design changed during the sweep ({design} -> {after})"
    os.makedirs(a.out, exist_ok=True)
    path = os.path.join(a.out, "figures.csv")
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["crossing", "process", "vdd", "temp", "res", "cap", "hbt", "bench", "status", "figure",
                    "value", "folder", "design", "netlist"])
        for r in results:
            c = CROSSINGS[r["crossing"]]
            pre = [c.name, c.process, f"{c.vdd:g}", f"{c.temp:g}", c.res, c.cap, c.hbt, r["bench"], r["status"]]
            if r["status"] != "ok":
                w.writerow(pre + ["reason", r["reason"], r["folder"], design, "schematic"])
            for k, v in r["figures"].items():
                w.writerow(pre + [k, f"{v:.6g}", r["folder"], design, "schematic"])
    failed = 0
    for r in results:
        figs = ", ".join(f"{k}={v:.6g}" for k, v in r["figures"].items())
        print(f"{r['bench']} {r['crossing']}: " + (figs if r["status"] == "ok" else f"FAILED: {r['reason']}"))
        failed += r["status"] != "ok"
    print(f"{len(results) - failed} of {len(results)} runs gave figures on the schematic netlists, design {design} "
          f"(SHA-1 of the cells' netlists, spice/ and benches/); figures and failures in {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
