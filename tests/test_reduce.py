"""wur.reduce: parallel instances merged, dummies dropped, nothing else touched."""
import pytest

from wur import MeasureError
from wur.reduce import reduce_cell

CELL = """* test cell
.subckt t A B G VDD AVSS
X1 A G B AVSS sg13_lv_nmos ad=1p as=2p pd=4u ps=6u w=8u l=1u pre_layout=0
X2 B G A AVSS sg13_lv_nmos ad=3p as=1p pd=8u ps=4u w=8u l=1u pre_layout=0
X3 A G B AVSS sg13_lv_nmos ad=1p as=1p pd=4u ps=4u w=4u l=1u pre_layout=0
X4 AVSS AVSS AVSS AVSS sg13_lv_nmos ad=1p as=1p pd=4u ps=4u w=8u l=1u pre_layout=0
X5 VDD VDD VDD AVSS sg13_lv_pmos ad=1p as=1p pd=4u ps=4u w=8u l=1u pre_layout=0
X6 A B cap_cmim l=12u w=12u
X7 A B cap_cmim l=12u w=12u
X8 A B cap_cmim l=12u w=12u
X9 AVSS AVSS cap_cmim l=12u w=12u
X10 A AVSS rppd l=10u w=0.5u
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
    assert not any(l.startswith("X4 ") for l in mos)                 # all four on AVSS: dropped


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


SERIES = """* resistor segments: a chain from A to B, whose end B takes the carrier through a cap_cmim on RFIN
.subckt r A B G RFIN AVSS
X1 A j1 AVSS rppd l=10u w=0.5u
X2 j2 j1 AVSS rppd l=30u w=0.5u
X3 j2 j3 AVSS rppd l=10u w=0.5u
X4 j3 j4 AVSS rppd l=5u w=0.5u
X5 j5 j4 AVSS rppd l=10u w=0.5u
X6 j5 B AVSS rppd l=15u w=0.5u
X7 B G AVSS rppd l=10u w=1u
X8 G AVSS AVSS rppd l=10u w=0.5u
X9 G A B AVSS sg13_lv_nmos w=1u l=1u
X10 B RFIN cap_cmim l=10u w=10u
C1 j1 AVSS 1f
C2 j3 AVSS 2f
C3 j5 AVSS 4f
C4 j1 j2 5f
.ends r
"""


def test_a_long_chain_at_the_carrier_becomes_three_pieces_and_inner_joint_caps_go_to_the_nearer_end():
    out, n = reduce_cell(SERIES)
    res = [l for l in out if " rppd " in l]
    assert n["res_in"] == 8 and n["res_out"] == 5
    # six segments, three pieces of two: A-j2 (10 + 30 um), j2-j4 (10 + 5), j4-B (10 + 15)
    assert "X1 A j2 AVSS rppd l=40u w=0.5u" in res
    assert "X3 j2 j4 AVSS rppd l=15u w=0.5u" in res
    assert "X5 j4 B AVSS rppd l=25u w=0.5u" in res
    assert any(l.startswith("X7 B G") for l in res)           # other width: not in the chain
    assert any(l.startswith("X8 G AVSS") for l in res)         # G has a MOS on it: not a joint
    caps = sorted(l.split()[1:] for l in out if l.startswith("C"))
    # j1 (10 of A..j2's 0..40 um) goes to A; j3 (50 of 40..55) to j4; j5 (65 of 55..80) to j4;
    # the coupling j1-j2 becomes A-j2
    assert caps == [["A", "AVSS", "1e-15"], ["A", "j2", "5e-15"], ["AVSS", "j4", "6e-15"]]


def test_a_chain_away_from_the_carrier_becomes_one_resistor():
    # the same chain with the coupling cap on G instead: no end of the chain takes the carrier
    out, n = reduce_cell(SERIES.replace("X10 B RFIN", "X10 G RFIN"))
    res = [l for l in out if " rppd " in l]
    assert n["res_in"] == 8 and n["res_out"] == 3
    assert "X1 A B AVSS rppd l=80u w=0.5u" in res
    caps = sorted(l.split()[1:] for l in out if l.startswith("C"))
    # j1 (10 of 80 um) goes to A; j2 (40, the middle), j3 (50) and j5 (65) to B: the coupling j1-j2
    # becomes A-B
    assert caps == [["A", "AVSS", "1e-15"], ["A", "B", "5e-15"], ["AVSS", "B", "6e-15"]]


def test_a_chain_of_three_segments_at_the_carrier_stays_as_drawn():
    cell = (".subckt r A B RFIN AVSS\nX1 A j1 AVSS rppd l=10u w=0.5u\nX2 j2 j1 AVSS rppd l=30u w=0.5u\n"
            "X3 j2 B AVSS rppd l=10u w=0.5u\nX9 B A B AVSS sg13_lv_nmos w=1u l=1u\nX10 B RFIN cap_cmim l=10u w=10u\n"
            "C1 j1 AVSS 1f\n.ends r\n")
    out, n = reduce_cell(cell)
    res = [l for l in out if " rppd " in l]
    assert n["res_in"] == 3 and n["res_out"] == 3
    assert "X2 j2 j1 AVSS rppd l=30u w=0.5u" in res
    assert [l.split()[1:] for l in out if l.startswith("C")] == [["AVSS", "j1", "1e-15"]]


def test_small_couplings_go_to_ground_at_both_ends_and_a_cell_without_ground_fails():
    cell = ".subckt t A B AVSS\nC1 A B 0.2f\nC2 A B 0.3f\nC3 A AVSS 1f\nC4 A B 0.6f\n.ends t\n"
    out, n = reduce_cell(cell)
    caps = sorted(tuple(l.split()[1:]) for l in out if l.startswith("C"))
    # 0.2f and 0.3f each under 0.5 fF: to ground from A and from B; 0.6f stays a coupling
    assert caps == [("A", "AVSS", "1.5e-15"), ("A", "B", "6e-16"), ("AVSS", "B", "5e-16")]
    assert n["c_grounded"] == 2
    with pytest.raises(MeasureError):
        reduce_cell(".subckt t A B GND\nC1 A B 0.2f\n.ends t\n")
