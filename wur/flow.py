"""Figures of the detection logic's stock OpenROAD flow (flow/run.sh), read from its final reports.

    python3 -m wur.flow OUT_DIR

OUT_DIR is the flow's WORK_HOME as flow/run.sh sets it. Prints one "name = number" a line:

- violations: detailed routing's DRC errors after its last iteration (5_2_route.json), plus the
  antenna violations (nets) of its check_antennas, plus the final design's max slew, max capacitance and
  max fanout violations (6_report.json: the SDC's and the Liberty's limits at the slow and fast corners).
- setup_slack_ns, hold_slack_ns: the worst over the slow and fast corners, each with the SDC's 5%
  derate, on the final design with its extracted parasitics (6_corners.rpt, written by flow/corners.tcl,
  which also counts the drivers with a load that the extraction missed: any fails the reading);
  and each corner's own: setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns,
  hold_slack_fast_ns.
- cells: stdcell instances of the final design, without fill cells (the kit has no tap cells);
  area_um2: their area; die_area_um2: the die's.
- power_uw: DVDD power at the typical corner (1.2 V, 25 C) from report_power on the final design, with
  the switching activity of a gate-level simulation listening at rest (power_typ.rpt, flow/power.tcl).
- flow_cpu_s, flow_wall_s: the flow's CPU (user + system) and wall time (flow_time.txt).

Any report that is missing, or a figure that can't be read, raises MeasureError: the script then exits
non-zero and prints no figure.
"""
from __future__ import annotations

import json
import math
import os
import re
import sys

from . import MeasureError

CORNERS = ("slow", "fast")
PLATFORM, DESIGN, VARIANT = "ihp-sg13g2", "wur_logic", "base"
# a slack beyond this is the timer's 'no path' value, not a slack
NO_PATH_NS = 1e6


def _read(path: str) -> str:
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise MeasureError(f"can't read {path}: {e.strerror}") from None


def _metrics(path: str) -> dict:
    try:
        data = json.loads(_read(path))
    except json.JSONDecodeError as e:
        raise MeasureError(f"{path} is not JSON: {e}") from None
    if not isinstance(data, dict):
        raise MeasureError(f"{path} holds no metrics object")
    return data


def _number(metrics: dict, key: str, where: str) -> float:
    if key not in metrics:
        raise MeasureError(f"{where} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{where}: {key} is not a number: {value!r}")
    return float(value)


def _count(metrics: dict, key: str, where: str) -> int:
    value = _number(metrics, key, where)
    if value < 0 or value != int(value):
        raise MeasureError(f"{where}: {key} is not a count: {value!r}")
    return int(value)


def route_violations(route: dict, where: str = "5_2_route.json") -> int:
    """Detailed routing's DRC errors after its last iteration plus its antenna violations (nets)."""
    return (_count(route, "detailedroute__route__drc_errors", where)
            + _count(route, "detailedroute__antenna__violating__nets", where))


def final_violations(final: dict, where: str = "6_report.json") -> int:
    """The final design's max slew, max capacitance and max fanout violations."""
    return sum(_count(final, f"finish__timing__drv__{k}", where)
               for k in ("max_slew", "max_cap", "max_fanout"))


_CORNER_LINE = re.compile(r"^(\w+)\s+(\w+)\s*=\s*(\S+)\s*$")


def corner_figures(text: str, corners=CORNERS) -> dict[str, float]:
    """Reads flow/corners.tcl's report: setup_slack_ns_CORNER and hold_slack_ns_CORNER for each corner,
    and the drivers left without parasitics (unannotated_drivers_loaded: those with a load;
    unannotated_drivers_partial: partly annotated). Raises on a missing corner or line, a garbled number or line, or a slack
    that is the timer's 'no path' value."""
    seen: dict[tuple[str, str], float] = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        m = _CORNER_LINE.match(line)
        if not m:
            raise MeasureError(f"6_corners.rpt line {n} unparsed: {line!r}")
        try:
            value = float(m.group(3))
        except ValueError:
            raise MeasureError(f"6_corners.rpt line {n}: not a number: {m.group(3)!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"6_corners.rpt line {n}: not a finite number: {m.group(3)!r}")
        seen[(m.group(1), m.group(2))] = value
    out: dict[str, float] = {}
    for kind in ("setup_slack_ns", "hold_slack_ns"):
        for c in corners:
            if (kind, c) not in seen:
                raise MeasureError(f"6_corners.rpt has no {kind} at corner {c}")
            if abs(seen[(kind, c)]) > NO_PATH_NS:
                raise MeasureError(f"6_corners.rpt: {kind} at {c} is {seen[(kind, c)]:g}: no path timed")
            out[f"{kind}_{c}"] = seen[(kind, c)]
    for kind in ("loaded", "partial"):
        if ("unannotated_drivers", kind) not in seen:
            raise MeasureError(f"6_corners.rpt has no unannotated_drivers {kind}")
        out[f"unannotated_drivers_{kind}"] = seen[("unannotated_drivers", kind)]
    return out


def worst(values: dict[str, float], kind: str, corners=CORNERS) -> float:
    """The least of kind_CORNER over the corners (the worst slack)."""
    return min(values[f"{kind}_{c}"] for c in corners)


_FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def total_power_w(text: str) -> float:
    """The total power in watts from OpenSTA's report_power: the 'Total' line's fourth column
    (internal, switching, leakage, total), under a header that says Watts."""
    if "(Watts)" not in text:
        raise MeasureError("power report: no '(Watts)' header")
    rows = [ln for ln in text.splitlines() if ln.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise MeasureError(f"power report: {len(rows)} 'Total' lines, not 1")
    m = re.match(rf"^Total\s+({_FLOAT})\s+({_FLOAT})\s+({_FLOAT})\s+({_FLOAT})(?:\s|$)", rows[0])
    if not m:
        raise MeasureError(f"power report: 'Total' line unparsed: {rows[0]!r}")
    internal, switching, leakage, total = (float(g) for g in m.groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise MeasureError(f"power report: parts don't add up to the total: {rows[0]!r}")
    return total


_TIME = re.compile(rf"^flow_time: ({_FLOAT}) s wall, ({_FLOAT}) s user, ({_FLOAT}) s system$", re.M)


def flow_time(text: str) -> tuple[float, float]:
    """(CPU seconds, wall seconds) from run.sh's flow_time.txt."""
    m = _TIME.search(text)
    if not m:
        raise MeasureError("flow_time.txt: no 'flow_time:' line")
    wall, user, system = (float(g) for g in m.groups())
    return user + system, wall


def figures(out_dir: str) -> dict[str, float]:
    logs = os.path.join(out_dir, "logs", PLATFORM, DESIGN, VARIANT)
    reports = os.path.join(out_dir, "reports", PLATFORM, DESIGN, VARIANT)
    route = _metrics(os.path.join(logs, "5_2_route.json"))
    final = _metrics(os.path.join(logs, "6_report.json"))
    corners = corner_figures(_read(os.path.join(reports, "6_corners.rpt")))
    for kind in ("loaded", "partial"):
        if corners[f"unannotated_drivers_{kind}"] != 0:
            raise MeasureError(f"the final timing left {corners[f'unannotated_drivers_{kind}']:g} drivers "
                               f"({kind}) without parasitics (6_corners.rpt)")
    cpu, wall = flow_time(_read(os.path.join(out_dir, "flow_time.txt")))
    fig = {
        "violations": route_violations(route) + final_violations(final),
        "setup_slack_ns": worst(corners, "setup_slack_ns"),
        "hold_slack_ns": worst(corners, "hold_slack_ns"),
    }
    for kind in ("setup_slack", "hold_slack"):
        for c in CORNERS:
            fig[f"{kind}_{c}_ns"] = corners[f"{kind}_ns_{c}"]
    fig["cells"] = _count(final, "finish__design__instance__count__stdcell", "6_report.json")
    fig["area_um2"] = _number(final, "finish__design__instance__area__stdcell", "6_report.json")
    fig["die_area_um2"] = _number(final, "finish__design__die__area", "6_report.json")
    fig["power_uw"] = total_power_w(_read(os.path.join(out_dir, "power_typ.rpt"))) * 1e6
    fig["flow_cpu_s"] = cpu
    fig["flow_wall_s"] = wall
    return fig


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python3 -m wur.flow OUT_DIR", file=sys.stderr)
        return 2
    try:
        fig = figures(argv[1])
    except MeasureError as e:
        print(f"wur.flow: {e}", file=sys.stderr)
        return 1
    print("flow: the kit's stock OpenROAD flow (ihp-sg13g2), routed, slow and fast corners; power at "
          "typical from a gate-level activity simulation")
    for name, value in fig.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
