"""Measurement code of the decode skew bench."""

import pytest

from spice_cases import simulate, figure

FIGURES = ("skew_ps", "skew_worst_bit")


@pytest.mark.parametrize("name, bit, rise, fall", [
    # Bit 1 is 70 ps late at the rising edge, bit 4 is 20 ps early at the falling edge
    ("decode_worst_first.sp", 1, 70.0, -20.0),
    # Bit 1 is 20 ps late at the rising edge, bit 4 is 70 ps early at the falling edge
    ("decode_worst_last.sp", 4, 20.0, -70.0),
])
def test_skew_known(name, bit, rise, fall, tmp_path):
    code, printed = simulate(name, tmp_path)
    assert code == 0
    assert figure(printed, "skew_ps") == pytest.approx(70.0, abs=0.5)
    assert figure(printed, "skew_worst_bit") == bit
    assert figure(printed, "skew_rise_bit1_ps") == pytest.approx(rise, abs=0.5)
    assert figure(printed, "skew_fall_bit4_ps") == pytest.approx(fall, abs=0.5)
    for other in (0, 2, 3, 5):
        assert figure(printed, f"skew_rise_bit{other}_ps") == pytest.approx(0.0, abs=0.5)
        assert figure(printed, f"skew_fall_bit{other}_ps") == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("name", ["decode_missing_bn.sp", "decode_stuck_b.sp"])
def test_skew_bad_input_fails(name, tmp_path):
    code, printed = simulate(name, tmp_path)
    assert code != 0
    assert not set(FIGURES) & set(printed)
