"""Fit and comparison code of the model bench, and the model's own response."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import fit  # noqa: E402
import model_bench  # noqa: E402
import records  # noqa: E402

CASES = Path(__file__).with_name("cases")
LSB = 0.3 / 32
BAND = 0.5 * LSB


def first_order_step(time, step_time, start, final, slew, tau):
    """The model's response from rest: a slew at most slew, then a first-order tail with tau."""
    step = abs(final - start)
    sign = 1 if final > start else -1
    ramp = max(step - slew * tau, 0) / slew
    elapsed = np.clip(time - step_time, 0, None)
    if ramp > 0:
        tail = slew * tau * np.exp(-np.clip(elapsed - ramp, 0, None) / tau)
        distance = np.where(elapsed < ramp, step - slew * elapsed, tail)
    else:
        distance = step * np.exp(-elapsed / tau)
    return final - sign * distance


# Parsing

def test_tagged_rows_known():
    text = "Circuit: tap voltages\ntap 0 0.15 1e-6\nnoise\ntap 1 0.155 -2E-06\n"
    rows = fit.tagged_rows(text, "tap", 3, count=2)
    assert rows.tolist() == [[0, 0.15, 1e-6], [1, 0.155, -2e-6]]


def test_tagged_rows_refuses_a_garbled_line():
    with pytest.raises(fit.SimulationError, match="garbled"):
        fit.tagged_rows((CASES / "model_taps_garbled.log").read_text(), "tap", 6)


@pytest.mark.parametrize("text, count", [("tap 0 1 2\n", 2), ("path 0 1 2\n", None), ("", 1)])
def test_tagged_rows_refuses_a_wrong_count(text, count):
    with pytest.raises(fit.SimulationError):
        fit.tagged_rows(text, "tap", 3, count=count)


def test_figure_needs_one_line():
    assert fit.figure("x\nsettle_us = 0.5\n", "settle_us") == 0.5
    for text in ("settle_us = 0.5\nsettle_us = 0.6\n", "settle_us = \n", "other = 1\n"):
        with pytest.raises(fit.SimulationError):
            fit.figure(text, "settle_us")


def test_indexed_vector_known(tmp_path):
    header = (CASES / "model_errors_short.txt").read_text().splitlines()[:5]
    rows = [f"{code}\t{0.1 - 0.003 * code:.10e}\t" for code in range(64)]
    vector = fit.indexed_vector("\n".join(header + rows), 64)
    assert vector[0] == pytest.approx(0.1)
    assert vector[63] == pytest.approx(0.1 - 0.189)


@pytest.mark.parametrize("name", ["model_errors_short.txt", "model_errors_garbled.txt"])
def test_indexed_vector_refuses_bad_tables(name):
    with pytest.raises(fit.SimulationError):
        fit.indexed_vector((CASES / name).read_text(), 64)


def test_read_waveform_refuses_bad_files(tmp_path):
    with pytest.raises(fit.SimulationError):
        fit.read_waveform(CASES / "model_step_garbled.txt", 2)
    with pytest.raises(fit.SimulationError):
        fit.read_waveform(tmp_path / "missing.txt", 2)


# Static transfer

@pytest.mark.parametrize("gain_error, vos", [(0.003, 0.7e-3), (-0.003, -0.7e-3), (0.003, -0.7e-3)])
def test_buffer_line_known(gain_error, vos):
    sel = np.array([0.15, 0.225, 0.3, 0.375, 0.445])
    out = 2 * (1 + gain_error) * (sel + vos)
    found_gain, found_vos, residual = fit.buffer_line(sel, out)
    assert found_gain == pytest.approx(gain_error, abs=1e-9)
    assert found_vos == pytest.approx(vos, abs=1e-9)
    assert residual == pytest.approx(0, abs=1e-12)


def test_buffer_line_reports_its_residual():
    sel = np.array([0.15, 0.3, 0.45])
    residual = fit.buffer_line(sel, 2 * sel + np.array([0, 3e-3, 0]))[2]
    assert residual == pytest.approx(2e-3, rel=1e-6)


def test_buffer_line_needs_three_levels():
    with pytest.raises(fit.SimulationError):
        fit.buffer_line([0.15, 0.45], [0.3, 0.9])


def test_square_law_known():
    vsg = np.array([0.55, 0.565, 0.58])
    current = 350e-6 * (vsg - 0.44) ** 2
    vt, factor = fit.square_law(vsg, current)
    assert vt == pytest.approx(0.44, abs=1e-9)
    assert factor == pytest.approx(350e-6, rel=1e-9)


def test_square_law_refuses_a_falling_current():
    with pytest.raises(fit.SimulationError):
        fit.square_law([0.55, 0.565, 0.58], [6e-6, 5e-6, 4e-6])


def test_tap_inl_known():
    high, low = 0.4497, 0.1503
    inl = np.zeros(64)
    inl[5], inl[40] = 0.2, -0.1
    sel = low + (np.arange(64) + inl) * (high - low) / 64
    found = fit.tap_inl(sel, np.full(64, high), np.full(64, low))
    assert found == pytest.approx(inl, abs=1e-9)
    fit.check_taps(found)


def test_tap_inl_refuses_swapped_references():
    sel = 0.15 + np.arange(64) * 0.3 / 64
    with pytest.raises(fit.SimulationError):
        fit.tap_inl(sel, np.full(64, 0.15), np.full(64, 0.45))


def test_check_taps_refuses_a_stale_point():
    inl = np.zeros(64)
    inl[20] = -1
    with pytest.raises(fit.SimulationError, match="tap 20"):
        fit.check_taps(inl)


# Step response

@pytest.mark.parametrize("start, final, slew, tau", [(0.3, 0.89, 1.6e6, 60e-9), (0.89, 0.3, 2.4e6, 30e-9)])
def test_step_known(start, final, slew, tau):
    time = np.arange(0, 5e-6, 0.5e-9)
    value = first_order_step(time, 1e-6, start, final, slew, tau)
    step = final - start
    expected = (abs(step) - slew * tau) / slew + tau * math.log(slew * tau / BAND)
    assert fit.model_settling(step, slew, tau, BAND) == pytest.approx(expected, rel=1e-12)
    assert fit.settling_time(time, value, 1e-6, BAND) == pytest.approx(expected, rel=2e-3)
    assert fit.edge_slope(time, value, 1e-6) == pytest.approx(math.copysign(slew, step), rel=1e-3)
    assert fit.fit_tau(step, slew, expected, BAND) == pytest.approx(tau, rel=1e-6)


def test_model_settling_without_slewing():
    # A step smaller than slew times tau is a plain exponential
    assert fit.model_settling(0.05, 1e6, 100e-9, BAND) == pytest.approx(100e-9 * math.log(0.05 / BAND))


def test_settling_takes_the_last_exit():
    # An overshoot of 2 LSB that decays on 100 ns leaves the band late
    time = np.arange(0, 5e-6, 0.5e-9)
    value = first_order_step(time, 1e-6, 0.3, 0.89, 2e6, 40e-9)
    bump = 2 * LSB * np.exp(-np.clip(time - 2e-6, 0, None) / 100e-9) * (time >= 2e-6)
    exit_time = 2e-6 + 100e-9 * math.log(2 / 0.5)
    assert fit.settling_time(time, value + bump, 1e-6, BAND) == pytest.approx(exit_time - 1e-6, abs=1e-9)


@pytest.mark.parametrize("shape", ["flat", "late", "short"])
def test_settling_refuses_bad_steps(shape):
    time = np.arange(0, 5e-6, 1e-9)
    value = first_order_step(time, 1e-6, 0.3, 0.89, 2e6, 40e-9)
    if shape == "flat":
        value = np.full_like(time, 0.6)
    if shape == "late":
        value = value + 0.01 * np.sin(2 * math.pi * 1e6 * time)
    if shape == "short":
        time, value = time[time < 3e-6], value[time < 3e-6]
    with pytest.raises(fit.SimulationError):
        fit.settling_time(time, value, 1e-6, BAND)


def test_fit_tau_refuses_a_settling_time_out_of_reach():
    # A pure slew of 0.59 V at 2 V/us already takes 290 ns
    with pytest.raises(fit.SimulationError):
        fit.fit_tau(0.59, 2e6, 200e-9, BAND)


# Comparison

@pytest.mark.parametrize("transistors, model, worst, code", [
    ([0.1, -0.2, 0.05, 0.0], [0.12, 0.1, 0.05, 0.0], 0.3, 1),
    ([0.0, 0.05, -0.2, 0.1], [0.0, 0.05, 0.1, 0.12], 0.3, 2),
    ([0.1, 0.1, 0.1, 0.1], [0.1, 0.1, 0.1, -0.15], 0.25, 3),
])
def test_worst_difference_in_both_orders(transistors, model, worst, code):
    assert fit.worst_difference(transistors, model) == (pytest.approx(worst), code)
    assert fit.worst_difference(model, transistors) == (pytest.approx(worst), code)
    assert fit.worst_difference(transistors[::-1], model[::-1]) == (pytest.approx(worst), 3 - code)


def test_printed_worst_to_six_digits():
    errors = np.array([0.1, -4.8846832249, 4.8357671511])
    fit.check_printed_worst(errors, 4.88468)
    for printed in (4.8357671511, 4.9, 0.1):
        with pytest.raises(fit.SimulationError):
            fit.check_printed_worst(errors, printed)


def test_worst_difference_refuses_unequal_codes():
    with pytest.raises(fit.SimulationError):
        fit.worst_difference(np.zeros(64), np.zeros(63))


@pytest.mark.parametrize("errors, worst, code", [([0.1, -0.3, 0.2], 0.3, 1), ([0.3, -0.1, -0.2], 0.3, 0),
                                                 ([-0.1, 0.1, -0.25], 0.25, 2)])
def test_worst_magnitude_known(errors, worst, code):
    assert fit.worst_magnitude(errors) == (pytest.approx(worst), code)


# Bench decks

def test_model_deck_replaces_the_transistors(tmp_path):
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt_1p20V_25C",
               "SIGNOFF_VDD": "1.2", "SIGNOFF_VREFH": "0.45", "SIGNOFF_VREFL": "0.15"}
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    bench = model_bench.Bench(environ)
    for deck in ("transfer", "settling"):
        transistors = bench.bench_deck(deck).splitlines()
        model = bench.bench_deck(deck, tmp_path / "card.mod").splitlines()
        assert any(line.startswith("xdut ") and line.endswith(" divtap") for line in transistors)
        assert not any(line.startswith("xdut ") for line in model)
        assert [line for line in model if line.startswith("ndut ")] == [
            "ndut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap_card"]
        assert not any(line.endswith("/netlist/divtap.sp") for line in model)
        assert f".include {tmp_path / 'cells.spice'}" in transistors


def test_bench_refuses_an_incomplete_environment(tmp_path):
    with pytest.raises(SystemExit):
        model_bench.Bench({"SIGNOFF_DIR": str(tmp_path)})


# Records

HEADER = """* ss_1p08V_0C
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.lib /kit/cornerDIO.lib dio_ss
.option seed=1 method=gear reltol=1e-4
.param vrefl=0.15
.param vrefh=0.45
"""


def test_mismatch_header_known():
    header = records.mismatch_header(HEADER, 17)
    for library in ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch"):
        assert f" {library}\n" in header
    assert header.count("mos_ss_mismatch") == 2
    assert " hbt_wcs\n" in header and " dio_ss\n" in header
    assert ".option seed=17 method=gear" in header
    assert records.header_parameter(header, "vrefh") == 0.45


@pytest.mark.parametrize("broken", [HEADER.replace(" res_wcs", " res_odd_name x"), HEADER.replace("seed=1 ", "")])
def test_mismatch_header_refuses_an_unknown_header(broken):
    with pytest.raises(fit.SimulationError):
        records.mismatch_header(broken, 3)


def test_card_round_trip(tmp_path):
    card = {"gain_error": -4.1e-4, "vos": 1.56e-4, **{f"inl{code}": 0.01 * code for code in range(64)}}
    (tmp_path / "card.mod").write_text("* generated\n" + fit.card_text(card, "divtap_card"))
    assert records.read_card(tmp_path / "card.mod") == pytest.approx(card, rel=1e-5)
    del card["inl40"]
    (tmp_path / "card.mod").write_text(fit.card_text(card, "divtap_card"))
    with pytest.raises(fit.SimulationError, match="inl40"):
        records.read_card(tmp_path / "card.mod")


# The model itself

@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    osdi = folder / "divtap.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "divtap.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    deck = (CASES / "model_step.sp").read_text().replace("$OSDI", str(osdi))
    (folder / "model_step.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environ = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
    subprocess.run(["ngspice", "-b", "model_step.sp"], cwd=folder, env=environ,
                   check=True, capture_output=True, timeout=60)
    time, (out,) = fit.read_waveform(folder / "model_step.txt", 1)
    return time, out


def test_model_static_output(model_run):
    # Code 5 with its tap error, the offset and the gain error of the card
    time, out = model_run
    expected = 2 * 1.004 * (0.15 + (5 + 0.25) * 0.3 / 64 - 1e-3)
    assert np.interp(0.9e-6, time, out) == pytest.approx(expected, abs=1e-6)
    expected = 2 * 1.004 * (0.15 + (63 - 0.5) * 0.3 / 64 - 1e-3)
    assert np.interp(3.9e-6, time, out) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("step_time, slew, tau", [(1e-6, 1.5e6, 60e-9), (4e-6, 2.5e6, 30e-9)])
def test_model_step_known(model_run, step_time, slew, tau):
    # Each edge slews at its own limit and settles on its own time constant
    time, out = model_run
    step = np.interp(step_time + 2.9e-6, time, out) - np.interp(step_time, time, out)
    settle = fit.settling_time(time, out, step_time, BAND, window=2.9e-6, quiet=0.5e-6)
    assert settle == pytest.approx(fit.model_settling(step, slew, tau, BAND), rel=0.01)
    assert abs(fit.edge_slope(time, out, step_time, window=2.9e-6)) == pytest.approx(slew, rel=0.01)
    assert fit.fit_tau(step, slew, settle, BAND) == pytest.approx(tau, rel=0.05)


# Runs beside the fit

def fake_environment(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    for key, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                       "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "ss_1p08V_0C",
                       "SIGNOFF_VDD": "1.08", "SIGNOFF_VREFH": "0.45", "SIGNOFF_VREFL": "0.15"}.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setattr(model_bench.Bench, "compile_model", lambda self: None)
    monkeypatch.setattr(model_bench, "measure_taps", lambda bench: {"inl": np.zeros(64), "r_string": 1e5,
                                                                    "i_decode": 0, "r_path0": 2e4,
                                                                    "r_path63": 5e4})
    monkeypatch.setattr(model_bench, "measure_core", lambda bench, taps: {
        "gain_error": 0, "vos": 0, "residual": 0, "vt_bias": 0.4, "k_bias": 1e-4, "i_active": 6e-5, "i_pd": 1e-9})
    monkeypatch.setattr(model_bench, "measure_step", lambda bench, taps: {
        f"{name}_{edge}": value for edge in ("rise", "fall")
        for name, value in (("slew", 1.5e6), ("tau", 5e-8), ("settle", 6e-7))})
    monkeypatch.setattr(model_bench, "settling", lambda bench, name, card=None: 0.7)


@pytest.mark.parametrize("failing", ["chain_transfer", "model_transfer"])
def test_a_failed_transfer_fails_the_bench(tmp_path, monkeypatch, capsys, failing):
    # The transistors' transfer runs in a second thread; its failure must still stop the bench
    fake_environment(tmp_path, monkeypatch)

    def transfer(bench, name, card=None):
        if name == failing:
            raise fit.SimulationError(f"ngspice stopped in {name}")
        return np.full(64, 0.1)

    monkeypatch.setattr(model_bench, "transfer_errors", transfer)
    assert model_bench.main() == 1
    printed = capsys.readouterr().out
    assert f"failed: ngspice stopped in {failing}" in printed
    assert "model_abs_error_lsb" not in printed


def test_both_transfers_reach_the_figures(tmp_path, monkeypatch, capsys):
    # Give the transistors and the model different worst codes, so that a swap shows
    fake_environment(tmp_path, monkeypatch)
    transistors, model = np.zeros(64), np.zeros(64)
    transistors[10], model[50] = 0.2, -0.05

    def transfer(bench, name, card=None):
        return {"chain_transfer": transistors, "model_transfer": model}[name]

    monkeypatch.setattr(model_bench, "transfer_errors", transfer)
    assert model_bench.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["model_abs_error_lsb"]) == pytest.approx(0.05)
    assert float(figures["transistor_abs_error_lsb"]) == pytest.approx(0.2)
    assert float(figures["agreement_lsb"]) == pytest.approx(0.2)
    assert int(figures["agreement_code"]) == 10
