"""Checks of the sequencer bench."""
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
sys.path.insert(0, str(ROOT / "benches" / "seq"))
import seq_bench  # noqa: E402
import seq_check  # noqa: E402

VDD = 1.2
LSB = 0.3 / 32


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_seq_cases", CASES / "gen_seq_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GENERATOR = load_generator()
WAKES, START = GENERATOR.case_wakes()
DELAY = GENERATOR.RESPONSE + GENERATOR.RAMP / 2


def simulate(name, tmp_path):
    """Run a case deck through ngspice and return the path of the waveform that it writes."""
    deck = (CASES / name).read_text().replace("$ROOT", str(ROOT))
    (tmp_path / name).write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return tmp_path / "seq_wave.txt"


def run_case(name, tmp_path, wakes=WAKES):
    waveform = seq_check.read_waveform(simulate(name, tmp_path))
    return seq_check.check(waveform, wakes, VDD, 0.15, 0.45, START)


def failed(results):
    return {result.name: result.detail for result in results if not result.passed}


def detail(results, name):
    (found,) = [result.detail for result in results if result.name == name]
    return found


def case_edges():
    stimulus, wakes, _ = GENERATOR.schedule()
    return {wake["name"]: stimulus.edges[wake["first"]:] for wake in wakes}


def nanoseconds_in(text):
    return [float(value) for value in re.findall(r"([\d.]+) ns", text)]


def lsb_in(text):
    (value,) = re.findall(r"([+-][\d.]+) LSB", text)
    return float(value)


# Crossings

def test_crossings_interpolate_both_ways():
    # A triangle from 0 to 1.2 V and back crosses 0.6 V a quarter and three quarters through
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.2, 0.0])
    assert seq_check.crossings(time, values, 0.6) == [(0.5, 1), (1.5, -1)]
    assert seq_check.crossings(time, 1.2 - values, 0.6) == [(0.5, -1), (1.5, 1)]


# Known answer

def test_known_case_passes_every_check(tmp_path):
    results = run_case("seq_known.sp", tmp_path)
    print(f"{len(results)} checks on the known case")
    assert failed(results) == {}

    # Schedule, power-up, and each wake with the power-down after it
    assert len(results) == 1 + 2 + (5 + 2) + (4 + 2) + (5 + 2)
    assert lsb_in(detail(results, "stopped.out_at_ready")) == pytest.approx(0, abs=0.002)
    assert "100 rising CLK edges" in detail(results, "stopped.edges")
    assert "40 rising CLK edges" in detail(results, "reset.edges")


def test_stopped_clock_needs_counted_edges(tmp_path):
    # Clamp and READY where a clock running through the stop would put them, 75 periods early
    results = run_case("seq_time_counted.sp", tmp_path)
    assert set(failed(results)) == {"stopped.clamp", "stopped.ready"}
    edges = case_edges()["stopped"]
    rise, expected_low, expected_high = nanoseconds_in(failed(results)["stopped.ready"])[:3]
    assert expected_low == pytest.approx(edges[95] * 1e9, abs=0.01)
    assert expected_high == pytest.approx(edges[95] * 1e9 + 1, abs=0.01)
    assert rise == pytest.approx((edges[0] + 95 * 20e-9 + DELAY) * 1e9, abs=0.01)


# READY and OUT in both orders

@pytest.mark.parametrize("name, early, high", [("seq_ready_early_first.sp", "stopped", "code_change"),
                                               ("seq_ready_early_last.sp", "code_change", "stopped")])
def test_each_wake_counts_its_own_failure(name, early, high, tmp_path):
    results = run_case(name, tmp_path)
    assert set(failed(results)) == {f"{early}.ready", f"{high}.out_at_ready"}

    # READY on edge 95, one period before the window of edge 96
    edges = case_edges()[early]
    rise = nanoseconds_in(failed(results)[f"{early}.ready"])[0]
    assert rise == pytest.approx((edges[94] + DELAY) * 1e9, abs=0.01)
    assert lsb_in(failed(results)[f"{high}.out_at_ready"]) == pytest.approx(0.55, abs=0.002)


def test_late_ready_fails_and_small_error_passes(tmp_path):
    results = run_case("seq_ready_late.sp", tmp_path)
    assert set(failed(results)) == {"stopped.ready"}
    assert lsb_in(detail(results, "code_change.out_at_ready")) == pytest.approx(-0.45, abs=0.002)
    assert "492.66 mV" in detail(results, "code_change.out_at_ready")


# Response window

def test_clamp_window_is_one_nanosecond(tmp_path):
    # 0.8 ns after the edge passes, 1.2 ns fails
    results = run_case("seq_clamp_window.sp", tmp_path)
    assert set(failed(results)) == {"reset.clamp"}
    edges = case_edges()["reset"]
    fall = nanoseconds_in(failed(results)["reset.clamp"])[0]
    assert fall == pytest.approx((edges[31] + 1.2e-9 + GENERATOR.RAMP / 2) * 1e9, abs=0.01)


def test_clear_must_not_wait_for_the_clock(tmp_path):
    results = run_case("seq_clear_at_clock.sp", tmp_path)
    assert set(failed(results)) == {"code_change.clamp", "after_code_change.levels"}


def test_clamp_glitch_fails(tmp_path):
    results = run_case("seq_clamp_glitch.sp", tmp_path)
    assert set(failed(results)) == {"reset.clamp"}
    edges = case_edges()["reset"]
    fall = nanoseconds_in(failed(results)["reset.clamp"])[0]
    assert fall == pytest.approx((edges[9] + DELAY) * 1e9, abs=0.01)


# OUT in power-down

def test_power_down_floor_is_one_millivolt(tmp_path):
    # 0.7 mV before the first wake passes, 1.5 mV after it fails
    results = run_case("seq_power_down_out.sp", tmp_path)
    assert set(failed(results)) == {"after_stopped.out"}
    assert "1.500 mV" in failed(results)["after_stopped.out"]
    assert "0.700 mV" in detail(results, "power_up.out")


# Checks that cannot run

def test_truncated_run_fails_the_unfinished_wake(tmp_path):
    results = run_case("seq_truncated.sp", tmp_path)
    assert set(failed(results)) == {"code_change.edges", "code_change.out_at_ready"}
    assert "READY does not rise" in failed(results)["code_change.out_at_ready"]


def test_schedule_mismatch_fails(tmp_path):
    waveform = seq_check.read_waveform(simulate("seq_known.sp", tmp_path))
    extra = WAKES + [seq_check.Wake("missing", "ready")]
    assert "schedule" in failed(seq_check.check(waveform, extra, VDD, 0.15, 0.45, START))
    wrong_reach = [WAKES[0], seq_check.Wake("reset", "ready"), WAKES[2]]
    assert set(failed(seq_check.check(waveform, wrong_reach, VDD, 0.15, 0.45, START))) == \
        {"reset.edges", "reset.out_at_ready"}


def test_start_while_awake_is_refused(tmp_path):
    waveform = seq_check.read_waveform(simulate("seq_known.sp", tmp_path))
    with pytest.raises(ValueError, match="both high"):
        seq_check.check(waveform, WAKES, VDD, 0.15, 0.45, 1e-6)


@pytest.mark.parametrize("name, message", [("seq_missing_ready.sp", "cannot read"),
                                           ("seq_garbled.txt", "not a list of numbers"),
                                           ("seq_missing_column.txt", r"no column v\(ready\)")])
def test_bad_waveform_is_refused(name, message, tmp_path):
    path = simulate(name, tmp_path) if name.endswith(".sp") else CASES / name
    with pytest.raises(ValueError, match=message):
        seq_check.read_waveform(path)


def test_missing_waveform_is_refused(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        seq_check.read_waveform(tmp_path / "seq_wave.txt")


# Stimulus

def test_stopped_clock_holds_its_level():
    for high, level in ((False, 0.0), (True, VDD)):
        stimulus = seq_bench.Stimulus(VDD)
        stimulus.run(2)
        stimulus.stop(1e-6, high=high)
        stimulus.run(1)
        assert stimulus.edges == pytest.approx([5.05e-9, 25.05e-9, 1045.05e-9])
        time, values = zip(*stimulus.clock)
        assert np.interp(500e-9, time, values) == level


def test_bench_program_means_six_wakes():
    wakes, start = seq_bench.bench_program(seq_bench.Stimulus(VDD))
    assert [wake.reach for wake in wakes] == ["ready", "none", "clamp", "ready", "clamp", "ready"]
    assert [wake.code for wake in wakes if wake.reach == "ready"] == [63, 21, 63]
    assert start > 0
