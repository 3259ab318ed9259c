"""Measurement code of the divtap_hv benches."""
import math

import pytest

from spice_cases import simulate, figure, assert_refused

HEADROOM_FIGURES = ("vsd_code0_mv", "headroom_code0_mv")
SUPPLY_FIGURES = ("active_ua", "pd_na", "pd_lv_inverters_na", "pd_hv_shifters_na", "pd_rest_na")
LOSS_FIGURES = ("loss_current_na", "loss_out_mv")


def thermal_voltage(celsius):
    return 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19


# Headroom at code 0

@pytest.mark.parametrize("name, vsd, celsius", [("hv_headroom_out_side.sp", 0.25, 25),
                                                ("hv_headroom_diode_side.sp", 0.24, 100)])
def test_headroom_takes_the_tighter_side(name, vsd, celsius, tmp_path):
    code, printed = simulate(name, tmp_path)
    assert code == 0
    assert figure(printed, "vsd_code0_mv") == pytest.approx(vsd * 1e3, abs=0.01)
    expected = (vsd - 5 * thermal_voltage(celsius) - 0.05) * 1e3
    assert figure(printed, "headroom_code0_mv") == pytest.approx(expected, abs=0.05)


def test_headroom_missing_node_fails(tmp_path):
    assert_refused(*simulate("hv_headroom_missing_tail.sp", tmp_path), HEADROOM_FIGURES)


# PSRR from both supplies

def test_psrr_known(tmp_path):
    code, printed = simulate("hv_psrr_known.sp", tmp_path)
    assert code == 0

    # VDDH through a 1 MHz pole: worst at the low end of the band
    def vddh_psrr(gain, frequency):
        return -20 * math.log10(gain) + 10 * math.log10(1 + (frequency / 1e6) ** 2)
    assert figure(printed, "psrr_vddh_100k_db") == pytest.approx(vddh_psrr(0.01, 1e5), abs=0.02)
    assert figure(printed, "psrr_vddh_20m_db") == pytest.approx(vddh_psrr(0.01, 2e7), abs=0.05)
    assert figure(printed, "psrr_vddh_100k_code63_db") == pytest.approx(vddh_psrr(0.005, 1e5), abs=0.02)
    assert [float(v) for v in printed["psrr_vddh_band_min_db"]] == pytest.approx(
        [vddh_psrr(0.01, 1e5), vddh_psrr(0.005, 1e5)], abs=0.02)

    # VDD with a zero at 1 MHz and a pole at 2 MHz: worst at the high end
    def vdd_psrr(frequency):
        return 60 - 10 * math.log10((1 + (frequency / 1e6) ** 2) / (1 + (frequency / 2e6) ** 2))
    assert figure(printed, "psrr_vdd_100k_db") == pytest.approx(vdd_psrr(1e5), abs=0.02)
    assert figure(printed, "psrr_vdd_20m_db") == pytest.approx(vdd_psrr(2e7), abs=0.05)
    assert [float(v) for v in printed["psrr_vdd_band_min_db"]] == pytest.approx([vdd_psrr(2e7)] * 2, abs=0.05)

    # Gate lines against VDDH
    assert [float(v) for v in printed["pb_residual_db"]] == pytest.approx([-40, -40], abs=0.02)
    assert [float(v) for v in printed["po_residual_db"]] == pytest.approx([-30, -30], abs=0.02)


@pytest.mark.parametrize("name, absent", [("hv_psrr_missing_out.sp", "psrr_vddh_100k_db"),
                                          ("hv_psrr_missing_pb.sp", "pb_residual_db"),
                                          ("hv_psrr_missing_po.sp", "po_residual_db"),
                                          ("hv_psrr_renamed_vdd.sp", "psrr_vdd_100k_db")])
def test_psrr_bad_input_fails(name, absent, tmp_path):
    # The run stops at the first figure that it cannot read
    code, printed = simulate(name, tmp_path)
    assert code != 0
    assert absent not in printed


# Ripple on VDDH

RIPPLE_FIGURES = ("psrr_tran_1m_db", "psrr_ac_1m_db", "psrr_delta_db")


def test_ripple_known(tmp_path):
    # OUT carries 0.5 mV in phase with the 5 mV on VDDH and 0.5 mV in quadrature that ac does not see
    code, printed = simulate("hv_ripple_known.sp", tmp_path)
    assert code == 0
    tran_db = 20 * math.log10(5 / math.hypot(0.5, 0.5))
    assert figure(printed, "psrr_tran_1m_db") == pytest.approx(tran_db, abs=0.05)
    assert figure(printed, "psrr_ac_1m_db") == pytest.approx(20, abs=0.01)
    assert figure(printed, "psrr_delta_db") == pytest.approx(tran_db - 20, abs=0.05)


@pytest.mark.parametrize("name", ["hv_ripple_flat_supply.sp", "hv_ripple_missing_out.sp"])
def test_ripple_bad_input_fails(name, tmp_path):
    assert_refused(*simulate(name, tmp_path), RIPPLE_FIGURES)


# Supply groups

def test_supply_known(tmp_path):
    code, printed = simulate("hv_supply_known.sp", tmp_path)
    assert code == 0
    assert figure(printed, "active_ua") == pytest.approx(81, rel=0.001)
    assert figure(printed, "active_vddh_ua") == pytest.approx(71, rel=0.001)
    assert figure(printed, "pd_na") == pytest.approx(126.5, rel=0.001)
    assert figure(printed, "pd_lv_inverters_na") == pytest.approx(60, rel=0.001)
    assert figure(printed, "pd_hv_shifters_na") == pytest.approx(15, rel=0.001)
    assert figure(printed, "pd_rest_na") == pytest.approx(51.5, rel=0.001)
    assert figure(printed, "out_pd_mv") == pytest.approx(0.3, rel=0.001)


def test_supply_missing_source_fails(tmp_path):
    assert_refused(*simulate("hv_supply_missing_source.sp", tmp_path), SUPPLY_FIGURES)


# Supply loss

def test_supply_loss_known(tmp_path):
    code, printed = simulate("hv_supply_loss_known.sp", tmp_path)
    assert code == 0
    assert figure(printed, "loss_current_na") == pytest.approx(120, rel=0.001)
    assert figure(printed, "loss_out_mv") == pytest.approx(0.4, rel=0.001)


@pytest.mark.parametrize("name", ["hv_supply_loss_asleep.sp", "hv_supply_loss_vdd_stays.sp"])
def test_supply_loss_bad_input_fails(name, tmp_path):
    assert_refused(*simulate(name, tmp_path), LOSS_FIGURES)
