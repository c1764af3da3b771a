"""The crossings runner (wur/crossings.py): headers, decks joined, figures read."""
import os

import pytest

from wur import MeasureError
from wur.crossings import (CROSSINGS, DEFAULT, Crossing, cells_netlist, design_hash, expand, figures, header,
                           join_deck, kit_cells)


@pytest.fixture
def kit(tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    return str(tmp_path)


def lib_sections(text):
    return [l.split()[-1] for l in text.splitlines() if l.startswith(".lib")]


def test_slow_cold_with_typical_passives(kit):
    h = header(CROSSINGS["ss_cold_typ"], kit, "method=trap reltol=1e-3", ["$PDK_ROOT/x/cells.spice"])
    assert lib_sections(h) == ["mos_ss", "mos_ss", "res_typ", "cap_typ", "hbt_typ", "dio_ss"]
    assert ".temp 0\n" in h and ".param vdd=1.08\n" in h and ".param dvdd=1.08\n" in h
    assert ".option seed=1 method=trap reltol=1e-3\n" in h
    assert f'.include "{kit}/x/cells.spice"' in h


def test_passives_against_transistors_both_ways(kit):
    ss = header(CROSSINGS["ss_pass_bcs"], kit, "", [])
    ff = header(CROSSINGS["ff_pass_wcs"], kit, "", [])
    assert lib_sections(ss)[:4] == ["mos_ss", "mos_ss", "res_bcs", "cap_bcs"]
    assert lib_sections(ff)[:4] == ["mos_ff", "mos_ff", "res_wcs", "cap_wcs"]
    assert ".param vdd=1.2\n" in ss and ".temp 27\n" in ff


def test_fast_hot_at_low_supply(kit):
    h = header(CROSSINGS["ff_hot_low"], kit, "", [])
    assert lib_sections(h)[0] == "mos_ff" and ".temp 85\n" in h and ".param vdd=1.08\n" in h
    assert set(DEFAULT) == {"ss_cold_typ", "ff_hot_low", "ss_pass_bcs", "ff_pass_wcs"}


@pytest.mark.parametrize("c", [Crossing("x", "xx", 1.2, 27, "typ", "typ", "typ", ""),
                               Crossing("x", "tt", 1.2, 27, "high", "typ", "typ", "")])
def test_an_unknown_corner_fails(kit, c):
    with pytest.raises(MeasureError):
        header(c, kit, "", [])


def test_a_missing_kit_fails(tmp_path):
    with pytest.raises(MeasureError):
        header(CROSSINGS["tt"], str(tmp_path / "nokit"), "", [])


def test_figures_read_and_garbled_ones_fail():
    out = "simulated: schematic\npm_deg = 103.27\n cpu_s = 3.5 \ndc_aid: 1e11 ohm\nugf_hz = 8.552e+05\n"
    assert figures(out) == {"pm_deg": 103.27, "cpu_s": 3.5, "ugf_hz": 8.552e5}
    assert figures("a = 1\na = 1.0\n") == {"a": 1.0}
    for bad in ("a = 1\na = 2\n", "a = nan\n", "a = inf\n", "a = fast\n", "no figures here\n", ""):
        with pytest.raises(MeasureError):
            figures(bad)


def test_join_deck_puts_vdd_after_the_deck_and_one_end():
    c = CROSSINGS["ff_hot_low"]
    run = join_deck("* hdr\n", "* title\nr1 a 0 1\n.control\nop\n.endc\n.end\n", c)
    lines = run.splitlines()
    assert lines[:3] == ["* hdr", ".include cells.spice", "* title"]
    assert lines[-3:] == [".param vdd=1.08", ".param dvdd=1.08", ".end"]
    assert sum(l.strip() == ".end" for l in lines) == 1
    for bad in ("r1 a 0 1\n", "r1 a 0 1\n.end\n.end\n"):
        with pytest.raises(MeasureError):
            join_deck("* hdr\n", bad, c)


def test_expand_inlines_root_includes_and_fails_on_a_loop(tmp_path):
    (tmp_path / "b.inc").write_text('a1 x y m\n.model m d_cosim sim_args = ["$ROOT/l.vvp"]\n')
    (tmp_path / "a.sp").write_text("* a\n.include $ROOT/b.inc\n.end\n")
    text = expand(str(tmp_path / "a.sp"), str(tmp_path))
    assert f'["{tmp_path}/l.vvp"]' in text and ".include" not in text and "$ROOT" not in text
    (tmp_path / "c.inc").write_text(".include $ROOT/c.inc\n")
    with pytest.raises(MeasureError):
        expand(str(tmp_path / "c.inc"), str(tmp_path))
    with pytest.raises(MeasureError):
        expand(str(tmp_path / "missing.sp"), str(tmp_path))


def test_cells_netlist_needs_every_cell(tmp_path):
    (tmp_path / "n").mkdir()
    (tmp_path / "n" / "a.spice").write_text(".subckt a x y\nr1 x y 1\n.ends\n")
    cfg = {"library": {"cells": ["a"], "schematic": "n/{cell}.spice"}}
    assert ".subckt a x y" in cells_netlist(cfg, str(tmp_path))
    cfg["library"]["cells"] = ["a", "b"]
    with pytest.raises(MeasureError):
        cells_netlist(cfg, str(tmp_path))
    (tmp_path / "n" / "b.spice").write_text(".subckt c x y\n.ends\n")       # the wrong cell in b's file
    with pytest.raises(MeasureError):
        cells_netlist(cfg, str(tmp_path))
    with pytest.raises(MeasureError):
        cells_netlist({}, str(tmp_path))
    assert os.path.isdir(tmp_path / "n")


def test_kit_cells_copies_the_stdcells_a_deck_uses_once():
    lib = (".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n\n.ends\n"
           ".subckt sg13g2_buf_1 X A VDD VSS\nXN0 n A VSS VSS sg13_lv_nmos w=550n l=130n\n.ends\n"
           ".subckt sg13g2_inv_16 Y A VDD VSS\n.ends\n")
    deck = "xa y a vdd 0 sg13g2_inv_1\nxb x a\n+ vdd 0 sg13g2_buf_1\nxc y a vdd 0 sg13g2_inv_1\nxd a b wur_det\n"
    got = kit_cells(deck, lib)
    assert got.count(".subckt") == 2 and "sg13g2_inv_16" not in got
    assert got.index("sg13g2_inv_1") < got.index("sg13g2_buf_1")      # in the deck's order
    assert kit_cells("r1 a 0 1\n", lib) == ""
    with pytest.raises(MeasureError):
        kit_cells("xa y a vdd 0 sg13g2_nand2_1\n", lib)


def test_design_hash_follows_cells_and_levels(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice" / "wur_afe.spice").write_text("xamp a b wur_amp\n")
    h = design_hash("cells", str(tmp_path))
    assert len(h) == 12 and h == design_hash("cells", str(tmp_path))
    assert design_hash("cells2", str(tmp_path)) != h
    (tmp_path / "spice" / "wur_afe.spice").write_text("xamp a c wur_amp\n")
    h2 = design_hash("cells", str(tmp_path))
    assert h2 != h
    (tmp_path / "benches" / "step.py").write_text("STEP_MV = 1.0\n")            # a bench changed too
    assert design_hash("cells", str(tmp_path)) != h2
    with pytest.raises(MeasureError):
        design_hash("cells", str(tmp_path / "nokit"))
