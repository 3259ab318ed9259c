"""String tap measurement."""

import pytest

from spice_cases import simulate, figure

FIGURES = ("tap_error_lsb", "tap_error_worst_code", "string_current_ua", "string_resistance_kohm")


def test_string_known(tmp_path):
    # 1 mV at tap 20 is 2 mV at OUT, against an OUT LSB of 0.4 V / 32
    code, printed = simulate("string_known.sp", tmp_path)
    assert code == 0
    assert figure(printed, "tap_error_lsb") == pytest.approx(2e-3 / (0.4 / 32), rel=1e-4)
    assert figure(printed, "tap_error_worst_code") == 20
    assert figure(printed, "string_current_ua") == pytest.approx(0.4 / 64e3 * 1e6, rel=1e-4)
    assert figure(printed, "string_resistance_kohm") == pytest.approx(64, rel=1e-4)


@pytest.mark.parametrize("name, worst_code", [("string_low_worst.sp", 5), ("string_high_worst.sp", 50)])
def test_string_takes_the_worst_tap(name, worst_code, tmp_path):
    # The 2 mV move wins over the 1 mV one, below it and above it, whatever its sign
    code, printed = simulate(name, tmp_path)
    assert code == 0
    assert figure(printed, "tap_error_lsb") == pytest.approx(4e-3 / (0.3 / 32), rel=1e-4)
    assert figure(printed, "tap_error_worst_code") == worst_code


@pytest.mark.parametrize("name", ["string_missing_tap.sp", "string_reversed.sp"])
def test_string_bad_input_fails(name, tmp_path):
    code, printed = simulate(name, tmp_path)
    assert code != 0
    assert not set(FIGURES) & set(printed)
