"""Measurement code of the transient, ac and operating-point benches."""
import cmath
import math

import pytest

from spice_cases import simulate, figure, assert_refused

LSB = (0.45 - 0.15) / 32
SETTLE_FIGURES = ("settle_us", "slope_v_per_us")
RIPPLE_FIGURES = ("psrr_tran_1m_db", "psrr_ac_1m_db", "psrr_delta_db")
LOOP_CODES = (0, 32, 40, 63)
LOOP_FIGURES = ("pm_deg", "gain_ol_db") + tuple(f"{name}_code{k}_{unit}" for k in LOOP_CODES
                                             for name, unit in (("pm", "deg"), ("fc", "mhz"), ("gain_ol", "db")))


# Settling

def test_settle_first_order(tmp_path):
    # A 0.6 V step through 60 ns comes within 0.5 LSB after tau ln(0.6 V / 0.5 LSB)
    code, printed = simulate("settle_first_order.sp", tmp_path)
    assert code == 0
    tau = 60e-9
    assert figure(printed, "settle_us") == pytest.approx(tau * math.log(0.6 / (0.5 * LSB)) * 1e6, rel=0.01)
    assert figure(printed, "slope_v_per_us") == pytest.approx(0.6 * 0.6 / (tau * math.log(4)) / 1e6, rel=0.01)


@pytest.mark.parametrize("name, last_bump", [("settle_big_bump_first.sp", 10e-3),
                                             ("settle_big_bump_last.sp", 20e-3)])
def test_settle_takes_the_last_exit(name, last_bump, tmp_path):
    # The later bump's falling edge leaves the band whichever bump is larger
    code, printed = simulate(name, tmp_path)
    assert code == 0
    exit_time = 2.7e-6 + 0.1e-6 * (1 - 0.5 * LSB / last_bump)
    assert figure(printed, "settle_us") == pytest.approx((exit_time - 1e-6) * 1e6, abs=0.002)


@pytest.mark.parametrize("name", ["settle_ringing.sp", "settle_no_step.sp", "settle_tiny_step.sp",
                                  "settle_falling.sp", "settle_missing_out.sp"])
def test_settle_bad_input_fails(name, tmp_path):
    assert_refused(*simulate(name, tmp_path), SETTLE_FIGURES)


# Ripple

def test_ripple_known(tmp_path):
    # OUT carries 0.5 mV in phase with the 5 mV on VDD and 0.5 mV in quadrature that ac does not see
    code, printed = simulate("ripple_known.sp", tmp_path)
    assert code == 0
    tran_db = 20 * math.log10(5 / math.hypot(0.5, 0.5))
    assert figure(printed, "psrr_tran_1m_db") == pytest.approx(tran_db, abs=0.05)
    assert figure(printed, "psrr_ac_1m_db") == pytest.approx(20, abs=0.01)
    assert figure(printed, "psrr_delta_db") == pytest.approx(tran_db - 20, abs=0.05)


@pytest.mark.parametrize("name", ["ripple_flat_supply.sp", "ripple_missing_out.sp",
                                  "ripple_renamed_supply.sp"])
def test_ripple_bad_input_fails(name, tmp_path):
    assert_refused(*simulate(name, tmp_path), RIPPLE_FIGURES)


# Loop gain

def loaded_loop(dc_gain, loaded=True):
    """Crossover, phase margin and open-loop gain of the case decks' loop.

    Loaded, the FBI side's 9 kohm and 10.6 pF hang on the 1 kohm source with the loop closed.
    Unloaded is what a choke between FBO and FBI would report: FBI driven alone, FBO without the load.
    """
    def loop(frequency):
        s = 2j * math.pi * frequency
        shunt = s * 10.6103e-12 + ((1 / 9e3 + s * 10.6103e-12) if loaded else 0)
        return dc_gain / (1 + s * 1e3 * 15.9155e-9) / (1 + 1e3 * shunt)

    # Bisect for the 0 dB crossing on a log scale
    low, high = 1e3, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    margin = 180 + math.degrees(cmath.phase(loop(low)))
    return low, margin, 20 * math.log10(abs(loop(100))) + 6.0206


def test_loop_case_needs_the_closed_loop():
    # The load on FBI moves the answer well beyond the tolerance below
    for dc_gain in (1000, 2000):
        assert loaded_loop(dc_gain, loaded=False)[1] - loaded_loop(dc_gain)[1] > 5


@pytest.mark.parametrize("name, gains", [("loop_worst_high.sp", (1000, 1200, 1500, 2000)),
                                         ("loop_worst_low.sp", (2000, 1500, 1200, 1000)),
                                         ("loop_worst_middle.sp", (1000, 1500, 2000, 1200))])
def test_loop_known(name, gains, tmp_path):
    code, printed = simulate(name, tmp_path)
    assert code == 0
    margins = [float(value) for value in printed["pm_deg"]]
    gains_ol = [float(value) for value in printed["gain_ol_db"]]
    assert len(margins) == len(gains_ol) == len(LOOP_CODES)

    # Check each code against its own DC gain, in the order printed
    for index, (k, dc_gain) in enumerate(zip(LOOP_CODES, gains)):
        crossover, expected_margin, gain_ol = loaded_loop(dc_gain)
        assert margins[index] == pytest.approx(expected_margin, abs=0.3)
        assert gains_ol[index] == pytest.approx(gain_ol, abs=0.02)
        assert figure(printed, f"pm_code{k}_deg") == margins[index]
        assert figure(printed, f"fc_code{k}_mhz") == pytest.approx(crossover / 1e6, rel=0.005)
        assert figure(printed, f"gain_ol_code{k}_db") == pytest.approx(gain_ol, abs=0.02)

    # The lowest margin is at the code with the highest gain, wherever it lies
    worst = gains.index(max(gains))
    assert min(margins) == margins[worst]
    assert min(margins) == pytest.approx(loaded_loop(max(gains))[1], abs=0.3)


@pytest.mark.parametrize("name", ["loop_inverted.sp", "loop_no_crossover.sp", "loop_missing_fbo.sp"])
def test_loop_bad_input_fails(name, tmp_path):
    assert_refused(*simulate(name, tmp_path), LOOP_FIGURES)


# Chain check points

CHAIN_FIGURES = ("error_lsb", "error_first_lsb", "error_pd_lsb", "ready_us", "ibias_pin_ua")


@pytest.mark.parametrize("name, worst, first, power_down", [("chain_first_worst.sp", 0.3, 0.3, 0.02),
                                                            ("chain_last_worst.sp", 0.3, 0.1, 0.3)])
def test_chain_takes_the_worst_check_point(name, worst, first, power_down, tmp_path):
    # The largest error wins whether it comes first or last
    code, printed = simulate(name, tmp_path)
    assert code == 0
    assert figure(printed, "error_lsb") == pytest.approx(worst, abs=0.002)
    assert figure(printed, "error_first_lsb") == pytest.approx(first, abs=0.002)
    assert figure(printed, "error_pd_lsb") == pytest.approx(power_down, abs=0.002)
    assert figure(printed, "ready_us") == pytest.approx(1.9, abs=0.001)
    assert figure(printed, "ibias_pin_ua") == pytest.approx(5.0, rel=0.001)


@pytest.mark.parametrize("name", ["chain_no_ready.sp", "chain_missing_out.sp"])
def test_chain_bad_input_fails(name, tmp_path):
    assert_refused(*simulate(name, tmp_path), CHAIN_FIGURES)


# Wake

WAKE_FIGURES = ("ready_us", "ready_error_lsb", "pb_settle_ns", "po_settle_ns", "ibias_pin_ua")


def test_wake_known(tmp_path):
    # PB falls 0.5 V on 50 ns, so it is within 10 mV after 50 ns ln(50)
    code, printed = simulate("wake_known.sp", tmp_path)
    assert code == 0
    assert figure(printed, "ready_us") == pytest.approx(1.905, abs=0.001)
    assert figure(printed, "ready_error_lsb") == pytest.approx(0.2, abs=0.002)
    assert figure(printed, "pb_settle_ns") == pytest.approx(50 * math.log(50), abs=1.0)
    assert figure(printed, "po_settle_ns") == pytest.approx(100 * math.log(40), abs=1.0)
    assert figure(printed, "ibias_pin_ua") == pytest.approx(5.0, rel=0.001)


@pytest.mark.parametrize("name", ["wake_no_ready.sp", "wake_flat_pb.sp", "wake_flat_po.sp"])
def test_wake_bad_input_fails(name, tmp_path):
    assert_refused(*simulate(name, tmp_path), WAKE_FIGURES)


# Power-up wake

POWER_UP_FIGURES = ("ready_us", "ready_error_lsb")


@pytest.mark.parametrize("name, error", [("power_up_known.sp", 0.3), ("power_up_rail.sp", (1.2 - 0.3) / LSB - 63)])
def test_power_up_known(name, error, tmp_path):
    # READY rises 1.905 us after the release, and OUT is read at that edge, not at the rail before it
    code, printed = simulate(name, tmp_path)
    assert code == 0
    assert figure(printed, "ready_us") == pytest.approx(1.905, abs=0.001)
    assert figure(printed, "ready_error_lsb") == pytest.approx(error, abs=0.002)


def test_power_up_takes_the_rise_after_the_release(tmp_path):
    # A pulse on READY during the ramp is not the wake's edge
    code, printed = simulate("power_up_ready_glitch.sp", tmp_path)
    assert code == 0
    assert figure(printed, "ready_us") == pytest.approx(1.905, abs=0.001)
    assert figure(printed, "ready_error_lsb") == pytest.approx(0.2, abs=0.002)


def test_power_up_starts_at_the_later_of_release_and_en(tmp_path):
    # RST_N is released at 0.5 us and EN rises at 1.1 us, so READY is timed from EN. The known case has
    # the other order, EN with the ramp and RST_N at 1.1 us, and gives the same 1.905 us.
    code, printed = simulate("power_up_late_en.sp", tmp_path)
    assert code == 0
    assert figure(printed, "ready_us") == pytest.approx(1.905, abs=0.001)
    assert figure(printed, "ready_error_lsb") == pytest.approx(0.4, abs=0.002)


@pytest.mark.parametrize("name", ["power_up_no_ready.sp", "power_up_early_ready.sp", "power_up_no_release.sp",
                                  "power_up_no_en.sp", "power_up_missing_out.sp"])
def test_power_up_bad_input_fails(name, tmp_path):
    assert_refused(*simulate(name, tmp_path), POWER_UP_FIGURES)


# Transfer

TRANSFER_FIGURES = ("abs_error_lsb", "err_code0_lsb", "err_code63_lsb", "dnl_max_lsb")


@pytest.mark.parametrize("name, worst, code63, dnl", [("transfer_low_worst.sp", 0.25, 0.05, 0.25),
                                                      ("transfer_high_worst.sp", 0.3, -0.05, 0.3)])
def test_transfer_takes_the_worst_code(name, worst, code63, dnl, tmp_path):
    # The largest error wins at a low code and at a high one, and the sign at code 63 is kept
    code, printed = simulate(name, tmp_path)
    assert code == 0
    assert figure(printed, "abs_error_lsb") == pytest.approx(worst, abs=1e-4)
    assert figure(printed, "err_code0_lsb") == pytest.approx(0, abs=1e-4)
    assert figure(printed, "err_code63_lsb") == pytest.approx(code63, abs=1e-4)
    assert figure(printed, "dnl_max_lsb") == pytest.approx(dnl, abs=1e-4)


def test_transfer_missing_output_fails(tmp_path):
    assert_refused(*simulate("transfer_missing_out.sp", tmp_path), TRANSFER_FIGURES)


# PSRR

PSRR_FIGURES = ("psrr_100k_db", "psrr_1m_db", "psrr_20m_db", "tap_ripple_100k_db",
                "psrr_100k_code63_db", "psrr_20m_code63_db", "tap_ripple_100k_code63_db",
                "psrr_band_min_db", "psrr_band_min_mhz", "pb_residual_db", "po_residual_db")


def figures(printed, name):
    return [float(value) for value in printed[name]]


def pole_db(frequency, corner):
    return 10 * math.log10(1 + (frequency / corner) ** 2)


def zero_db(frequency, corner):
    return pole_db(corner, frequency)


def test_psrr_known(tmp_path):
    # 1/100 of VDD at code 32 and 1/1000 at code 63, both below a 1 MHz pole
    code, printed = simulate("psrr_known.sp", tmp_path)
    assert code == 0
    assert figure(printed, "psrr_100k_db") == pytest.approx(40 + pole_db(1e5, 1e6), abs=0.02)
    assert figure(printed, "psrr_1m_db") == pytest.approx(40 + pole_db(1e6, 1e6), abs=0.02)
    assert figure(printed, "psrr_20m_db") == pytest.approx(40 + pole_db(2e7, 1e6), abs=0.05)
    assert figure(printed, "psrr_100k_code63_db") == pytest.approx(60 + pole_db(1e5, 1e6), abs=0.02)
    assert figure(printed, "psrr_20m_code63_db") == pytest.approx(60 + pole_db(2e7, 1e6), abs=0.05)
    assert figure(printed, "tap_ripple_100k_db") == pytest.approx(-60, abs=0.01)


def test_psrr_band_worst_at_low_end(tmp_path):
    # OUT falls past a 1 MHz pole and PB's residual rises past a 10 MHz zero, so each worst sits
    # at an opposite edge; the sweep's own worst points below 100 kHz and above 20 MHz must be ignored
    code, printed = simulate("psrr_known.sp", tmp_path)
    assert code == 0
    bands = figures(printed, "psrr_band_min_db")
    assert bands[0] == pytest.approx(40 + pole_db(1e5, 1e6), abs=0.005)
    assert bands[1] == pytest.approx(60 + pole_db(1e5, 1e6), abs=0.005)
    assert figures(printed, "psrr_band_min_mhz") == pytest.approx([0.1, 0.1])
    residual = -60 - zero_db(2e7, 1e7)
    assert figures(printed, "pb_residual_db") == pytest.approx([residual, residual], abs=0.01)
    residual = -40 - pole_db(1e5, 1e6)
    assert figures(printed, "po_residual_db") == pytest.approx([residual, residual], abs=0.005)


def test_psrr_band_worst_at_high_end(tmp_path):
    # The edges are swapped: OUT rises past a 10 MHz zero and PB's residual falls past a 1 MHz pole
    code, printed = simulate("psrr_high_worst.sp", tmp_path)
    assert code == 0
    bands = figures(printed, "psrr_band_min_db")
    assert bands[0] == pytest.approx(40 + zero_db(2e7, 1e7), abs=0.01)
    assert bands[1] == pytest.approx(60 + zero_db(2e7, 1e7), abs=0.01)
    assert figures(printed, "psrr_band_min_mhz") == pytest.approx([20, 20])
    residual = -40 - pole_db(1e5, 1e6)
    assert figures(printed, "pb_residual_db") == pytest.approx([residual, residual], abs=0.005)
    residual = -60 - zero_db(2e7, 1e7)
    assert figures(printed, "po_residual_db") == pytest.approx([residual, residual], abs=0.01)


def test_psrr_band_dip(tmp_path):
    # A series resonance at 3 MHz with Q 1 passes 1/10 of VDD at code 32 and 1/20 at code 63
    code, printed = simulate("psrr_dip.sp", tmp_path)
    assert code == 0
    assert figures(printed, "psrr_band_min_db") == pytest.approx([20, 20 * math.log10(20)], abs=0.01)
    assert figures(printed, "psrr_band_min_mhz") == pytest.approx([3, 3], rel=0.02)
    assert figure(printed, "psrr_1m_db") == pytest.approx(20 + pole_db(3 - 1 / 3, 1), abs=0.01)


@pytest.mark.parametrize("name", ["psrr_missing_out.sp", "psrr_missing_pb.sp", "psrr_missing_po.sp"])
def test_psrr_missing_node_fails(name, tmp_path):
    assert_refused(*simulate(name, tmp_path), PSRR_FIGURES)


# Supply

SUPPLY_FIGURES = ("active_ua", "active_core_ua", "pd_na", "pd_core_na", "pd_decode_na", "pd_refs_na")


def test_supply_known(tmp_path):
    code, printed = simulate("supply_known.sp", tmp_path)
    assert code == 0
    assert figure(printed, "active_ua") == pytest.approx(58, rel=0.001)
    assert figure(printed, "active_core_ua") == pytest.approx(50, rel=0.001)
    assert figure(printed, "pd_na") == pytest.approx(71.5, rel=0.001)
    assert figure(printed, "pd_core_na") == pytest.approx(30, rel=0.001)
    assert figure(printed, "pd_decode_na") == pytest.approx(40, rel=0.001)
    assert figure(printed, "pd_refs_na") == pytest.approx(1.5, rel=0.001)
    assert figure(printed, "out_pd_mv") == pytest.approx(2, rel=0.001)


def test_supply_missing_source_fails(tmp_path):
    assert_refused(*simulate("supply_missing_source.sp", tmp_path), SUPPLY_FIGURES)


# Offset

@pytest.mark.parametrize("name, offset_mv", [("offset_positive.sp", 1.0), ("offset_negative.sp", -1.5)])
def test_offset_known(name, offset_mv, tmp_path):
    # OUT is twice the tap plus twice the offset, so the sign and the factor of 2 both show
    code, printed = simulate(name, tmp_path)
    assert code == 0
    assert figure(printed, "vos_mv") == pytest.approx(offset_mv, abs=1e-6)


def test_offset_missing_output_fails(tmp_path):
    assert_refused(*simulate("offset_missing_out.sp", tmp_path), ("vos_mv",))


# Decode supply droop

def test_vddq_droop_known(tmp_path):
    # The 30 mV dip after the change counts and the later 50 mV dip does not
    code, printed = simulate("glitch_droop_known.sp", tmp_path)
    assert code == 0
    assert figure(printed, "vddq_droop_mv") == pytest.approx(30, abs=0.01)


def test_vddq_missing_fails(tmp_path):
    assert_refused(*simulate("glitch_missing_vddq.sp", tmp_path), ("vddq_droop_mv",))


# Output noise

NOISE_FIGURES = ("noise_uv", "noise_10k_nv", "noise_code63_uv", "noise_10k_code63_nv")


def test_noise_resistor_known(tmp_path):
    # Thermal noise of R with C at 27 C: density sqrt(4kTR), and the integral of a one-pole spectrum
    code, printed = simulate("noise_resistor.sp", tmp_path)
    assert code == 0
    four_kt = 4 * 1.380649e-23 * 300.15
    for name, resistance in (("", 10e3), ("_code63", 40e3)):
        pole = 1 / (2 * math.pi * resistance * 1e-12)
        band = pole * (math.atan(1e8 / pole) - math.atan(100 / pole))
        assert figure(printed, f"noise_10k{name}_nv") == pytest.approx(math.sqrt(four_kt * resistance) * 1e9, rel=0.01)
        assert figure(printed, f"noise{name}_uv") == pytest.approx(math.sqrt(four_kt * resistance * band) * 1e6, rel=0.01)


def test_noise_missing_output_fails(tmp_path):
    assert_refused(*simulate("noise_missing_out.sp", tmp_path), NOISE_FIGURES)
