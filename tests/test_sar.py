"""Reference model of the sequencer: bit decode, DAC steps, trim select and netlist counts."""

import pytest

from pestle import sar


def test_frame_bits_pairs_use_xnor():
    print("frame bits: b1 first, low bit of each pair is s xnor g")
    # C1 s=1; C2 s=0 g=1; C3 s=1 g=0; C4 s=1 g=1
    assert sar.frame_bits([(1, 0), (0, 1), (1, 0), (1, 1)]) == [1, 0, 0, 1, 0, 1, 1]
    assert sar.code_of(sar.frame_bits([(1, 0), (0, 1), (1, 0), (1, 1)])) == 0b1001011
    # g of C1 is ignored
    assert sar.frame_bits([(0, 1), (1, 0), (0, 1), (0, 0)]) == [0, 1, 0, 0, 0, 0, 1]


def test_frame_bits_need_four_cycles():
    with pytest.raises(ValueError):
        sar.frame_bits([(1, 0), (0, 1)])


def test_late_and_missing_decisions_keep_the_sign():
    print("kept decisions: late or missing valid keeps the last sign with g = 0")
    kept = sar.kept_decisions([(1, 0), (sar.LATE, 1), (0, 1), (sar.MISSING, 1)])
    assert kept == [(1, 0), (1, 0), (0, 1), (0, 0)]
    assert sar.kept_decisions([(sar.MISSING, 1), (1, 1), (0, 0), (1, 0)])[0] == (0, 0)


def test_normal_controls_follow_their_own_bits():
    print("normal frame: each cap follows its own bit after its cycle, idle in SAMPLE and C1")
    bits = [1, 0, 1, 1, 0, 1, 0]
    assert sar.controls_in(bits, 0) == {cap: (0, 0) for cap in sar.CAPS}
    assert sar.controls_in(bits, 1) == {cap: (0, 0) for cap in sar.CAPS}
    in_c2 = sar.controls_in(bits, 2)
    assert in_c2["1"] == (1, 0) and in_c2["2"] == (0, 0)
    in_c4 = sar.controls_in(bits, 4)
    assert [in_c4[cap] for cap in "12345"] == [(1, 0), (0, 1), (1, 0), (1, 0), (0, 1)]
    assert in_c4["c"] == (0, 0)
    # a swapped pair of caps or a swapped hi and lo would change these
    assert sar.controls_in([0, 1, 0, 0, 1, 0, 0], 3)["2"] == (1, 0)
    assert sar.controls_in([0, 1, 0, 0, 1, 0, 0], 3)["3"] == (0, 1)


def test_calibration_steps_both_polarities():
    print("calibration frame: b2 up after C1, b3 and b4 then b5 and cal back down, mirrored at polarity 0")
    up = sar.controls_in([0] * 7, 4, calibrating=True, polarity=1)
    down = sar.controls_in([0] * 7, 4, calibrating=True, polarity=0)
    assert up["2"] == (0, 1) and down["2"] == (1, 0)
    assert [up[cap] for cap in "345c"] == [(1, 0)] * 4
    assert [down[cap] for cap in "345c"] == [(0, 1)] * 4
    assert up["1"] == (0, 0) and down["1"] == (0, 0)
    in_c2 = sar.controls_in([1] * 7, 2, calibrating=True, polarity=1)
    assert in_c2["2"] == (0, 1) and in_c2["3"] == (0, 0) and in_c2["4"] == (0, 0)
    in_c3 = sar.controls_in([1] * 7, 3, calibrating=True, polarity=1)
    assert in_c3["4"] == (1, 0) and in_c3["5"] == (0, 0)


def test_controls_need_a_cycle_of_the_frame():
    with pytest.raises(ValueError):
        sar.controls_in([0] * 7, 5)


def test_select_is_one_hot_per_cycle():
    print("trim select: register 16 in C2, 4 in C3, 1 in C4, nothing in SAMPLE and C1")
    assert sar.select_in(0) == (None, (0, 0, 0))
    assert sar.select_in(1) == (None, (0, 0, 0))
    assert sar.select_in(2) == ("16", (0, 0, 1))
    assert sar.select_in(3) == ("4", (0, 1, 0))
    assert sar.select_in(4) == ("1", (1, 0, 0))
    with pytest.raises(ValueError):
        sar.select_in(-1)


def test_sign_verdict_levels():
    print("sign verdict: full levels, undecided band and equal complements")
    assert sar.logic_of(0.2, 1.8) == 0 and sar.logic_of(1.6, 1.8) == 1
    assert sar.logic_of(0.9, 1.8) is None
    assert sar.sign_verdict(1.7, 0.1, 1.8) == (1, False, False)
    assert sar.sign_verdict(0.1, 1.7, 1.8) == (0, False, False)
    assert sar.sign_verdict(1.0, 0.2, 1.8) == (None, True, False)
    assert sar.sign_verdict(1.7, 1.2, 1.8) == (1, False, True)
    assert sar.sign_verdict(0.1, 0.5, 1.8) == (0, False, True)


NETLIST = """* test cells
.subckt pair a y vdd vss
XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 m=1
XM2 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15
+ W=0.42 m=4
.ends
.subckt top a y vdd vss
x1 a b vdd vss pair
x2 b c vdd vss pair
x3 c y vdd vss pair
XC1 y vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XM9 y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
.ends
"""


def test_mos_count_flattens_levels():
    print("MOS count: three pairs and one more, the MIM cap left out")
    assert sar.mos_count(NETLIST, "pair") == 2
    assert sar.mos_count(NETLIST, "top") == 7
    assert sar.mos_count(NETLIST, "TOP") == 7


def test_mos_count_fails_on_missing_or_garbled_netlists():
    with pytest.raises(ValueError):
        sar.mos_count(NETLIST, "sar_seq")
    with pytest.raises(ValueError):
        sar.mos_count(NETLIST.replace("x3 c y vdd vss pair", "x3 c y vdd vss pear"), "top")
    with pytest.raises(ValueError):
        sar.mos_count(NETLIST.replace(".ends\n.subckt top", ".subckt top"), "top")
    with pytest.raises(ValueError):
        sar.mos_count("+ W=1\n" + NETLIST, "top")
