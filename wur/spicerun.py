"""Run an ngspice deck of a command bench: the signoff header and cell netlist, then the bench's body.

A command bench (signoff help spec) gets SIGNOFF_HEADER (models, options, temperature, parameters,
the kit's standard cells) and SIGNOFF_NETLIST (the leaf cells) and works in SIGNOFF_DIR. This module
writes one deck from those two files and a body, with $ROOT replaced by the project's root, runs
ngspice on one thread in that folder and raises MeasureError if ngspice fails or reports an error.
"""
from __future__ import annotations

import os
import re
import subprocess

from . import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def env_path(name: str) -> str:
    value = os.environ.get(name)
    if not value or not os.path.exists(value):
        raise MeasureError(f"{name} is not set to an existing path")
    return value


def expand_includes(text: str, root: str = ROOT, depth: int = 0) -> str:
    """Replace $ROOT and inline every `.include $ROOT/...` file, as signoff does for deck benches."""
    if depth > 5:
        raise MeasureError("includes nested too deep")

    def inline(m: re.Match) -> str:
        path = m.group(1).replace("$ROOT", root)
        try:
            body = open(path).read()
        except OSError as e:
            raise MeasureError(f"can't include {path}: {e}") from e
        return expand_includes(body, root, depth + 1)

    text = re.sub(r"^\.include\s+\"?(\$ROOT/[^\s\"]+)\"?\s*$", inline, text, flags=re.M | re.I)
    return text.replace("$ROOT", root)


def write_deck(name: str, body: str, folder: str) -> str:
    """The deck folder/name.sp: title, the signoff header and netlist, then the expanded body."""
    header = env_path("SIGNOFF_HEADER")
    netlist = env_path("SIGNOFF_NETLIST")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as f:
        f.write(f"* {name}: written by wur/spicerun.py for a command bench\n")
        f.write(f".include {header}\n.include {netlist}\n")
        f.write(expand_includes(body))
        if not re.search(r"^\.end\s*$", body, re.M):
            f.write("\n.end\n")
    return path


def run(deck: str, folder: str, minutes: float = 240) -> str:
    """Run ngspice -b on deck in folder; return its log text. Raises on a non-zero exit or an error."""
    log_path = deck[:-3] + ".log"
    try:
        with open(log_path, "w") as log:
            proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
    except subprocess.TimeoutExpired as e:
        raise MeasureError(f"ngspice on {deck} timed out after {minutes} minutes") from e
    text = open(log_path).read()
    if proc.returncode != 0:
        raise MeasureError(f"ngspice on {deck} exited {proc.returncode}; see {log_path}")
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b|timestep too small|simulation interrupted", ln, re.I)
           and "gmin stepping" not in ln.lower()]
    if bad:
        raise MeasureError(f"ngspice on {deck} reported: {bad[0].strip()} (see {log_path})")
    return text
