"""Summary of a mismatch sweep (make mc SEED=N): min, max and mean of each figure over the samples.

`signoff sim signoff/wur.toml BENCH ... --corner tt --samples N --seed S --out DIR` leaves each run's
deck and log under DIR/spec/BENCH/tt_sample_K (K = the sample's seed; tt alone is the nominal run).
This reads every run's figures ("name = number") from its log (command.log of a command bench, run.log
and post.log of a deck), and prints per bench and figure: samples, min, max, mean and the nominal
value. A sample that printed no figure, or fewer figures than the others, or whose log holds an error
line, is listed as failed with its reason and left out of the statistics; a sweep with a failed
sample, or with no sample at all, exits 1.

    python3 -m wur.mc DIR [--corner tt]
"""
from __future__ import annotations

import argparse
import os
import re
import sys

import numpy as np

from . import MeasureError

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


SAMPLE = re.compile(r"^(?P<corner>[A-Za-z0-9]+(?:_[A-Za-z0-9]+)*?)_sample_(?P<seed>\d+)$")


def run_text(folder: str) -> str:
    """A run's output: command.log (command bench) or run.log followed by post.log (deck)."""
    parts = []
    for name in ("command.log", "run.log", "post.log"):
        p = os.path.join(folder, name)
        if os.path.isfile(p):
            parts.append(open(p, errors="replace").read())
    if not parts:
        raise MeasureError(f"{folder} holds no log")
    return "\n".join(parts)


def _error_line(text: str) -> str | None:
    for line in text.splitlines():
        if re.match(r"\s*(error|\S+: error|\S+: measurement failed)", line, re.I):
            return line.strip()
    return None


def stats(samples: dict[str, dict[str, float] | str]) -> tuple[dict[str, tuple[int, float, float, float]], dict[str, str]]:
    """samples: {sample name: its figures, or a failure reason}. Returns ({figure: (n, min, max, mean)},
    {sample: failure reason}). A sample lacking a figure that another sample printed is failed."""
    if not samples:
        raise MeasureError("no sample")
    good = {k: v for k, v in samples.items() if isinstance(v, dict)}
    failed = {k: v for k, v in samples.items() if not isinstance(v, dict)}
    names = set().union(*[set(v) for v in good.values()]) if good else set()
    for k, v in list(good.items()):
        missing = sorted(names - set(v))
        if missing:
            failed[k] = "no " + ", ".join(missing)
            del good[k]
    out = {}
    for n in sorted(names):
        vals = np.array([v[n] for v in good.values()], dtype=float)
        if vals.size:
            out[n] = (int(vals.size), float(vals.min()), float(vals.max()), float(vals.mean()))
    return out, failed


def read_sweep(spec_dir: str, corner: str) -> dict[str, tuple[dict, dict | str | None]]:
    """{bench: ({sample: figures or reason}, nominal figures or reason or None)} under spec_dir."""
    if not os.path.isdir(spec_dir):
        raise MeasureError(f"{spec_dir} is not a folder")
    res = {}
    for bench in sorted(os.listdir(spec_dir)):
        bdir = os.path.join(spec_dir, bench)
        if not os.path.isdir(bdir):
            continue
        samples, nominal = {}, None
        for run in sorted(os.listdir(bdir)):
            m = SAMPLE.match(run)
            if not (m and m.group("corner") == corner) and run != corner:
                continue
            try:
                text = run_text(os.path.join(bdir, run))
                err = _error_line(text)
                got: dict | str = figures(text) if err is None else err
            except MeasureError as e:
                got = str(e)
            if run == corner:
                nominal = got
            else:
                samples[run] = got
        if samples:
            res[bench] = (samples, nominal)
    if not res:
        raise MeasureError(f"no {corner}_sample_* run under {spec_dir}")
    return res


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m wur.mc", description=__doc__.split("\n\n")[0])
    ap.add_argument("dir", help="the --out folder of the signoff sim sweep")
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args(argv)
    try:
        sweep = read_sweep(os.path.join(a.dir, "spec"), a.corner)
    except MeasureError as e:
        print(f"mc: {e}", file=sys.stderr)
        return 1
    lines, bad = [], 0
    for bench, (samples, nominal) in sweep.items():
        try:
            st, failed = stats(samples)
        except MeasureError as e:
            print(f"mc: {bench}: {e}", file=sys.stderr)
            return 1
        nom = nominal if isinstance(nominal, dict) else {}
        lines.append(f"## {bench}: {len(samples) - len(failed)} of {len(samples)} samples gave every figure")
        lines.append("")
        lines.append("| figure | samples | min | max | mean | nominal |")
        lines.append("|---|---|---|---|---|---|")
        for n, (k, lo, hi, mean) in st.items():
            nv = f"{nom[n]:.6g}" if n in nom else "-"
            lines.append(f"| {n} | {k} | {lo:.6g} | {hi:.6g} | {mean:.6g} | {nv} |")
        if isinstance(nominal, str):
            lines.append(f"\nnominal run failed: {nominal}")
        for k, why in sorted(failed.items()):
            lines.append(f"\nfailed: {k}: {why}")
        lines.append("")
        bad += len(failed)
    text = "\n".join(lines)
    print(text)
    with open(os.path.join(a.dir, "summary.md"), "w") as f:
        f.write(text + "\n")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
