import pytest

from putlock import testmode


def test_count_of_a_40_mhz_oscillation():
    # 256 clocks at 160 MHz hold 64 cycles of 40 MHz, each with two edges
    assert testmode.oscillation_hz(128) == pytest.approx(40e6)
    assert testmode.oscillation_hz(134) == pytest.approx(41.875e6)


def test_counter_bridge_lists_each_vector_most_significant_bit_first():
    lines = testmode.counter_lines(1.2)
    assert "[msb_d test_d rst_d clk_d] [done_d c8 c7 c6 c5 c4 c3 c2 c1 c0]" in lines
    assert "in_low=0.6000 in_high=0.6000" in lines
