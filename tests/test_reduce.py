"""wur.reduce: parallel instances merged, dummies dropped, nothing else touched."""
import pytest

from wur import MeasureError
from wur.reduce import reduce_cell

CELL = """* test cell
.subckt t A B G VDD VSS
X1 A G B VSS sg13_lv_nmos ad=1p as=2p pd=4u ps=6u w=8u l=1u pre_layout=0
X2 B G A VSS sg13_lv_nmos ad=3p as=1p pd=8u ps=4u w=8u l=1u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=1p as=1p pd=4u ps=4u w=4u l=1u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1p as=1p pd=4u ps=4u w=8u l=1u pre_layout=0
X5 VDD VDD VDD VSS sg13_lv_pmos ad=1p as=1p pd=4u ps=4u w=8u l=1u pre_layout=0
X6 A B cap_cmim l=12u w=12u
X7 A B cap_cmim l=12u w=12u
X8 A B cap_cmim l=12u w=12u
X9 VSS VSS cap_cmim l=12u w=12u
X10 A VSS rppd l=10u w=0.5u
C1 A B 1f
C2 B A 2f
C3 A A 5f
.ends t
"""


def test_parallel_fingers_merge_with_their_junctions_and_others_stay():
    out, n = reduce_cell(CELL)
    mos = [l for l in out if "sg13_lv" in l]
    assert n["mos_in"] == 5 and n["dummy_mos"] == 1
    merged = [l for l in mos if "w=8u" in l and "nmos" in l and "m=2" in l]
    assert len(merged) == 1
    # X2 turned round: its drain-side junction (as=1p) is counted with X1's drain (ad=1p)
    assert "ad=1e-12" in merged[0] and "as=2.5e-12" in merged[0]
    assert any("w=4u" in l and "m=" not in l for l in mos)          # other W: not merged
    assert any(l.startswith("X5 ") for l in mos)                     # bulk on another net: kept
    assert not any(l.startswith("X4 ") for l in mos)                 # all four on VSS: dropped


def test_cap_units_merge_dummies_go_and_parasitics_sum():
    out, n = reduce_cell(CELL)
    caps = [l for l in out if "cap_cmim" in l]
    assert caps == ["X6 A B cap_cmim l=12u w=12u m=3"]
    assert n["dummy_cmim"] == 1
    cs = [l for l in out if l.startswith("C")]
    assert len(cs) == 1 and cs[0].split()[3] == "3e-15"
    assert any(l.startswith("X10 ") for l in out)                   # resistors untouched
    assert out[0].startswith("*") and out[1].startswith(".subckt") and out[-1].startswith(".ends")


def test_garbled_or_missing_input_fails():
    with pytest.raises(MeasureError):
        reduce_cell("X1 A B C D sg13_lv_nmos w=1u l=1u\n")          # no .subckt
    with pytest.raises(MeasureError):
        reduce_cell(".subckt t A\nX1 A A B B sg13_lv_nmos w=1u l=1u junk\n.ends\n")
    with pytest.raises(MeasureError):
        reduce_cell(".subckt t A\nC1 A B 1x\n.ends\n")
