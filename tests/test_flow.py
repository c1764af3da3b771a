"""Report reader of the logic's OpenROAD flow (wur/flow.py) on short report excerpts (tests/cases/flow)."""
import json
import os
import shutil

import pytest

from wur import MeasureError
from wur import flow

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow")


def case(name: str) -> str:
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def make_out(tmp_path, corners="corners_slow_worse.rpt", skip=(), edit=None):
    """A flow output folder laid out as flow/run.sh leaves it, from the case files; skip leaves files
    out, edit = (file, old, new) changes one."""
    logs = tmp_path / "logs" / "ihp-sg13g2" / "wur_logic" / "base"
    reports = tmp_path / "reports" / "ihp-sg13g2" / "wur_logic" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    files = {"route.json": logs / "5_2_route.json", "report.json": logs / "6_report.json",
             corners: reports / "6_corners.rpt", "power_typ.rpt": tmp_path / "power_typ.rpt",
             "flow_time.txt": tmp_path / "flow_time.txt"}
    for src, dst in files.items():
        if src in skip:
            continue
        text = case(src)
        if edit and edit[0] == src:
            assert edit[1] in text
            text = text.replace(edit[1], edit[2])
        dst.write_text(text)
    return str(tmp_path)


def test_known_answers(tmp_path):
    fig = flow.figures(make_out(tmp_path))
    # 2 DRC + 3 antenna nets (route) + 5 slew + 7 capacitance + 11 fanout (final)
    assert fig["violations"] == 28
    assert fig["setup_slack_ns"] == pytest.approx(3.25)
    assert fig["hold_slack_ns"] == pytest.approx(0.04)
    assert fig["setup_slack_slow_ns"] == pytest.approx(3.25)
    assert fig["setup_slack_fast_ns"] == pytest.approx(9.75)
    assert fig["hold_slack_slow_ns"] == pytest.approx(0.04)
    assert fig["hold_slack_fast_ns"] == pytest.approx(0.12)
    assert fig["cells"] == 5337                          # fill cells (19526) not counted
    assert fig["area_um2"] == pytest.approx(105852)      # without the fill cells' 68185 um2
    assert fig["die_area_um2"] == pytest.approx(205980)
    assert fig["power_uw"] == pytest.approx(123.4, rel=1e-3)
    assert fig["flow_cpu_s"] == pytest.approx(721.83)
    assert fig["flow_wall_s"] == pytest.approx(403.45)


@pytest.mark.parametrize("corners, worse", [("corners_slow_worse.rpt", "slow"),
                                            ("corners_fast_worse.rpt", "fast")])
def test_worst_corner_in_both_orders(corners, worse):
    values = flow.corner_figures(case(corners))
    other = "fast" if worse == "slow" else "slow"
    assert flow.worst(values, "setup_slack_ns") == pytest.approx(3.25)
    assert values[f"setup_slack_ns_{worse}"] == pytest.approx(3.25)
    assert values[f"setup_slack_ns_{other}"] == pytest.approx(9.75)
    # a negative slack stays negative: the fast case's hold is -0.04
    assert flow.worst(values, "hold_slack_ns") == pytest.approx(0.04 if worse == "slow" else -0.04)


def test_main_prints_figures_and_fails_without_reports(tmp_path, capsys):
    assert flow.main(["wur.flow", make_out(tmp_path / "ok")]) == 0
    out = capsys.readouterr().out
    assert "violations = 28\n" in out and "cells = 5337\n" in out and "hold_slack_ns = 0.04\n" in out
    assert flow.main(["wur.flow", str(tmp_path / "nothing")]) == 1
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("missing", ["route.json", "report.json", "corners_slow_worse.rpt",
                                     "power_typ.rpt", "flow_time.txt"])
def test_a_missing_report_fails(tmp_path, missing):
    with pytest.raises(MeasureError):
        flow.figures(make_out(tmp_path, skip=(missing,)))


@pytest.mark.parametrize("edit", [
    ("corners_slow_worse.rpt", "hold_slack_ns fast = 0.1200\n", ""),             # a corner's line missing
    ("corners_slow_worse.rpt", "unannotated_drivers loaded = 0\n", ""),         # a section missing
    ("route.json", '"detailedroute__route__drc_errors": 2,', ""),               # a metric missing
    ("report.json", '"finish__timing__drv__max_fanout": 11,', ""),
    ("power_typ.rpt", "Total", "Sum"),                                          # no total line
])
def test_a_missing_section_fails(tmp_path, edit):
    with pytest.raises(MeasureError):
        flow.figures(make_out(tmp_path, edit=edit))


@pytest.mark.parametrize("edit", [
    ("corners_slow_worse.rpt", "setup_slack_ns slow = 3.2500", "setup_slack_ns slow = 3.25.00"),
    ("corners_slow_worse.rpt", "hold_slack_ns slow = 0.0400", "hold_slack_ns slow = nan"),
    ("corners_slow_worse.rpt", "hold_slack_ns slow = 0.0400", "hold_slack_ns slow = 1e+30"),  # no path
    ("corners_slow_worse.rpt", "hold_slack_ns slow = 0.0400", "hold slack slow: 0.04"),
    ("corners_slow_worse.rpt", "unannotated_drivers loaded = 0", "unannotated_drivers loaded = 157"),
    ("corners_slow_worse.rpt", "unannotated_drivers partial = 0", "unannotated_drivers partial = 0x"),
    ("route.json", '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": "2x"'),
    ("route.json", '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 2.5'),
    ("report.json", '"finish__design__instance__count__stdcell": 5337', '"finish__design__instance__count__stdcell": -1'),
    ("report.json", "{", "["),                                                  # not JSON
    ("power_typ.rpt", "1.234e-04", "1.2.34e-04"),                                # total unparsed
    ("power_typ.rpt", "1.234e-04", "2.468e-04"),                                 # parts don't add up
    ("flow_time.txt", "701.66 s user", "701.66s user"),
])
def test_a_garbled_number_fails(tmp_path, edit):
    with pytest.raises(MeasureError):
        flow.figures(make_out(tmp_path, edit=edit))
