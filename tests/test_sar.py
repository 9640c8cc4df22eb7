"""Bit decode and DAC steps of the sequencer's reference model."""

import pytest

from pestle import sar


def test_frame_bits_pairs_use_xnor():
    # C1 s=1; C2 s=0 g=1; C3 s=1 g=0; C4 s=1 g=1
    assert sar.frame_bits([(1, 0), (0, 1), (1, 0), (1, 1)]) == [1, 0, 0, 1, 0, 1, 1]
    assert sar.code_of(sar.frame_bits([(1, 0), (0, 1), (1, 0), (1, 1)])) == 0b1001011
    # g of C1 is ignored
    assert sar.frame_bits([(0, 1), (1, 0), (0, 1), (0, 0)]) == [0, 1, 0, 0, 0, 0, 1]


def test_frame_bits_need_four_cycles():
    with pytest.raises(ValueError):
        sar.frame_bits([(1, 0), (0, 1)])


def test_normal_dac_state_follows_bits():
    bits = [1, 0, 1, 0, 1, 1, 0]
    assert sar.dac_state(bits, 0) == {cap: (0, 0) for cap in sar.CAPS}
    after_c1 = sar.dac_state(bits, 1)
    assert after_c1["1"] == (1, 0) and after_c1["2"] == (0, 0)
    after_c3 = sar.dac_state(bits, 3)
    assert [after_c3[cap] for cap in "12345"] == [(1, 0), (0, 1), (1, 0), (0, 1), (1, 0)]
    assert after_c3["c"] == (0, 0)
    assert sar.dac_state(bits, 4) == after_c3


def test_calibration_steps_both_polarities():
    up = sar.dac_state([0] * 7, 3, calibrating=True, polarity=1)
    down = sar.dac_state([0] * 7, 3, calibrating=True, polarity=0)
    assert up["2"] == (0, 1) and down["2"] == (1, 0)
    assert [up[cap] for cap in "345c"] == [(1, 0)] * 4
    assert [down[cap] for cap in "345c"] == [(0, 1)] * 4
    assert up["1"] == (0, 0) and down["1"] == (0, 0)
    assert sar.dac_state([1] * 7, 1, calibrating=True, polarity=1)["3"] == (0, 0)
