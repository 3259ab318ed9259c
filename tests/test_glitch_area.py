"""Glitch area measurement of the glitch bench."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import glitch_area  # noqa: E402
from spice_cases import figure, simulate  # noqa: E402

LSB = 9.375e-3
CASES = Path(__file__).with_name("cases")


def waveform(dip_up, dip_down, step=1e-10):
    """OUT steps up one LSB at 1 us and back at 3 us, with a triangular dip after each edge."""
    time = np.arange(0, 5e-6, step)
    out = np.where((time >= 1e-6) & (time < 3e-6), 0.6 + LSB, 0.6)
    msb = np.where((time >= 1e-6) & (time < 3e-6), 1.2, 0.0)

    # Add a triangle 40 ns wide below the lower level after each edge
    for edge, depth in ((1e-6, dip_up), (3e-6, dip_down)):
        shape = np.clip(1 - np.abs(time - edge - 20e-9) / 20e-9, 0, None)
        out = np.where(shape > 0, np.minimum(out, 0.6 - depth * shape), out)
    return time, out, msb


def write(path, time, out, msb):
    np.savetxt(path, np.column_stack([time, out, time, msb]))


def test_known_area():
    # A triangle 40 ns wide and 1 LSB deep has an area of 20 LSB ns
    time, out, msb = waveform(LSB, 0.5 * LSB)
    up, down = glitch_area.glitch_areas(time, out, msb, LSB)
    assert up == pytest.approx(20, rel=0.02)
    assert down == pytest.approx(10, rel=0.02)


def test_worst_in_both_orders(tmp_path, monkeypatch):
    # Report the larger edge whichever comes first
    for dips, worst in (((LSB, 0.25 * LSB), 20), ((0.25 * LSB, LSB), 20)):
        write(tmp_path / "glitch.txt", *waveform(*dips))
        write(tmp_path / "glitch_held.txt", *waveform(*dips))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_VREFH", "0.45")
        monkeypatch.setenv("SIGNOFF_VREFL", "0.15")
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "glitch_area.py")],
                                capture_output=True, text=True, check=True)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        assert float(figures["area_lsb_ns"]) == pytest.approx(worst, rel=0.02)


def test_clean_step_has_no_area():
    time, out, msb = waveform(0, 0)
    assert max(glitch_area.glitch_areas(time, out, msb, LSB)) == pytest.approx(0, abs=1e-6)


def test_overshoot_counts_above_the_band():
    # Mirror the dip into an overshoot above the upper level
    time, out, msb = waveform(LSB, 0)
    out = np.where((time >= 1e-6) & (time < 1.04e-6), 2 * 0.6 + LSB - out, out)
    up, _ = glitch_area.glitch_areas(time, out, msb, LSB)
    assert up == pytest.approx(20, rel=0.02)


# Overshoot past the new level

def overshoot_waveform(peak_up, peak_down, step=1e-10):
    """OUT steps one LSB at 1 us and back at 3 us, with a triangle 100 ns wide past each new level."""
    time = np.arange(0, 5e-6, step)
    out = np.where((time >= 1e-6) & (time < 3e-6), 0.6 + LSB, 0.6)
    msb = np.where((time >= 1e-6) & (time < 3e-6), 1.2, 0.0)
    for edge, peak, sign in ((1e-6, peak_up, 1), (3e-6, peak_down, -1)):
        shape = np.clip(1 - np.abs(time - edge - 300e-9) / 50e-9, 0, None)
        out = out + sign * peak * shape
    return time, out, msb


def test_known_overshoot():
    # 8% above the upper level after the rise and 12% below the lower level after the fall
    time, out, msb = overshoot_waveform(0.08 * LSB, 0.12 * LSB)
    up, down = glitch_area.overshoots(time, out, msb, LSB)
    assert up == pytest.approx(0.08, rel=0.01)
    assert down == pytest.approx(0.12, rel=0.01)


def test_excursion_past_the_old_level_is_no_overshoot():
    # Dips below the lower level: past the old level after the rise, past the new one after the fall
    time, out, msb = waveform(LSB, 0.5 * LSB)
    up, down = glitch_area.overshoots(time, out, msb, LSB)
    assert up == pytest.approx(0, abs=1e-9)
    assert down == pytest.approx(0.5, rel=0.01)


def test_worst_overshoot_in_both_orders(tmp_path, monkeypatch):
    # Report the larger overshoot whichever edge has it
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREFH", "0.45")
    monkeypatch.setenv("SIGNOFF_VREFL", "0.15")
    for peaks, worst in (((0.2 * LSB, 0.05 * LSB), 0.2), ((0.05 * LSB, 0.2 * LSB), 0.2)):
        write(tmp_path / "glitch.txt", *overshoot_waveform(*peaks))
        write(tmp_path / "glitch_held.txt", *overshoot_waveform(*peaks))
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "glitch_area.py")],
                                capture_output=True, text=True, check=True)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        assert float(figures["overshoot_lsb"]) == pytest.approx(worst, rel=0.01)
        assert float(figures["overshoot_up_lsb"]) == pytest.approx(peaks[0] / LSB, rel=0.01)
        assert float(figures["overshoot_down_lsb"]) == pytest.approx(peaks[1] / LSB, rel=0.01)


@pytest.mark.parametrize("name", ["glitch_garbled.txt", "glitch_short.txt"])
def test_bad_input_fails(name, monkeypatch):
    with pytest.raises(ValueError):
        glitch_area.read_waveform(CASES / name)


def test_missing_input_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREFH", "0.45")
    monkeypatch.setenv("SIGNOFF_VREFL", "0.15")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "glitch_area.py")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "area_lsb_ns" not in result.stdout


def test_one_edge_fails():
    time, out, msb = waveform(LSB, 0)
    msb = np.where(time >= 1e-6, 1.2, 0.0)
    with pytest.raises(ValueError):
        glitch_area.glitch_areas(time, out, msb, LSB)


# Loop and droop terms, from a run and a run with VDDQ held

def bump(time, start, height, width=100e-9):
    """A triangle of the given height and width that starts at start."""
    return height * np.clip(1 - np.abs(time - start - width / 2) / (width / 2), 0, None)


def run_figures(tmp_path, run, held):
    write(tmp_path / "glitch.txt", *run)
    write(tmp_path / "glitch_held.txt", *held)
    environ = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VREFH": "0.45", "SIGNOFF_VREFL": "0.15"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "glitch_area.py")],
                            capture_output=True, text=True, env=environ)
    return result, dict(line.split(" = ") for line in result.stdout.splitlines())


def droop_pair(peak_up=0.1 * LSB, peak_down=0.06 * LSB):
    """A held run with a loop overshoot at each edge, and a run whose droop halves the rising overshoot
    and lifts OUT by 0.2 LSB for 100 ns, 800 ns after the fall, inside the band."""
    held = overshoot_waveform(peak_up, peak_down)
    time, out, msb = held
    run_out = out - bump(time, 1.25e-6, 0.5 * peak_up) + bump(time, 3.8e-6, 0.2 * LSB)
    return (time, run_out, msb), held


def test_known_terms():
    # Triangles 100 ns wide: 0.1 LSB is 5 LSB ns, 0.06 LSB is 3 LSB ns
    run, held = droop_pair()
    terms = glitch_area.split_terms(run, held, LSB)
    assert terms["loop"] == pytest.approx([5, 3], rel=0.02)
    assert terms["droop"] == pytest.approx([-2.5, 0], abs=0.05)
    assert terms["shift"] == pytest.approx([2.5, 10], rel=0.02)
    assert terms["percent"] == pytest.approx([10, 6], rel=0.01)


def test_overshoot_percent_of_the_step():
    # A 2 LSB step with 0.1 LSB past its new level overshoots by 5%, not 10%
    time, out, msb = overshoot_waveform(0.1 * LSB, 0)
    out = np.where((time >= 1e-6) & (time < 3e-6), out + LSB, out)
    assert glitch_area.overshoot_percent(time, out, 1e-6) == pytest.approx(5, rel=0.01)


def test_droop_share_sums_to_the_area():
    run, held = droop_pair()
    terms = glitch_area.split_terms(run, held, LSB)
    areas = glitch_area.glitch_areas(*run, LSB)
    assert [loop + droop for loop, droop in zip(terms["loop"], terms["droop"])] == pytest.approx(areas, rel=1e-9)


@pytest.mark.parametrize("peaks, worst", [((0.2 * LSB, 0.05 * LSB), 20), ((0.05 * LSB, 0.2 * LSB), 20)])
def test_worst_terms_in_both_orders(tmp_path, peaks, worst):
    # Report the larger overshoot and loop area whichever edge has them
    run, held = droop_pair(*peaks)
    result, figures = run_figures(tmp_path, run, held)
    assert result.returncode == 0, result.stderr
    assert float(figures["overshoot_pct"]) == pytest.approx(worst, rel=0.01)
    assert float(figures["overshoot_up_pct"]) == pytest.approx(peaks[0] / LSB * 100, rel=0.01)
    assert float(figures["overshoot_down_pct"]) == pytest.approx(peaks[1] / LSB * 100, rel=0.01)
    assert float(figures["glitch_loop_lsb_ns"]) == pytest.approx(10, rel=0.02)
    assert float(figures["droop_shift_lsb_ns"]) == pytest.approx(10, rel=0.02)


def test_worst_droop_keeps_its_sign(tmp_path):
    # The droop takes 5 LSB ns from the rise and adds 2 LSB ns to the fall
    run, held = droop_pair(0.2 * LSB, 0.06 * LSB)
    time, out, msb = run
    out = out - bump(time, 3.6e-6, 0.04 * LSB)
    _, figures = run_figures(tmp_path, (time, out, msb), held)
    assert float(figures["glitch_droop_up_lsb_ns"]) == pytest.approx(-5, abs=0.05)
    assert float(figures["glitch_droop_down_lsb_ns"]) == pytest.approx(2, abs=0.05)
    assert float(figures["glitch_droop_lsb_ns"]) == pytest.approx(-5, abs=0.05)


def test_missing_held_run_fails(tmp_path):
    time, out, msb = overshoot_waveform(0.1 * LSB, 0.1 * LSB)
    write(tmp_path / "glitch.txt", time, out, msb)
    environ = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VREFH": "0.45", "SIGNOFF_VREFL": "0.15"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "glitch_area.py")],
                            capture_output=True, text=True, env=environ)
    assert result.returncode != 0
    assert "overshoot_pct" not in result.stdout


def test_garbled_held_run_fails(tmp_path):
    time, out, msb = overshoot_waveform(0.1 * LSB, 0.1 * LSB)
    write(tmp_path / "glitch.txt", time, out, msb)
    (tmp_path / "glitch_held.txt").write_text((CASES / "glitch_garbled.txt").read_text())
    environ = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VREFH": "0.45", "SIGNOFF_VREFL": "0.15"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "glitch_area.py")],
                            capture_output=True, text=True, env=environ)
    assert result.returncode != 0
    assert "glitch_loop_lsb_ns" not in result.stdout


def test_held_run_with_other_edges_fails():
    run, (time, out, msb) = droop_pair()
    late = np.where((time >= 1.01e-6) & (time < 3e-6), 1.2, 0.0)
    with pytest.raises(ValueError, match="different times"):
        glitch_area.split_terms(run, (time, out, late), LSB)


def test_held_run_that_stops_early_fails():
    run, (time, out, msb) = droop_pair()
    keep = time < 4.2e-6
    with pytest.raises(ValueError):
        glitch_area.split_terms(run, (time[keep], out[keep], msb[keep]), LSB)


def test_flat_step_has_no_percent():
    time, out, msb = overshoot_waveform(0, 0)
    out = np.full_like(time, 0.6)
    with pytest.raises(ValueError):
        glitch_area.overshoot_percent(time, out, 1e-6)


def test_held_run_without_a_one_lsb_step_fails():
    run, (time, out, msb) = droop_pair()
    with pytest.raises(ValueError, match="steps by"):
        glitch_area.split_terms(run, (time, 0.6 + 2 * (out - 0.6), msb), LSB)


# The bench's two runs

def test_held_run_known(tmp_path):
    # The first run sees the 30 mV dip, the held run none
    code, printed = simulate("glitch_held_known.sp", tmp_path)
    assert code == 0
    assert figure(printed, "vddq_droop_mv") == pytest.approx(30, abs=0.01)
    assert figure(printed, "vddq_held_swing_mv") == pytest.approx(0, abs=0.01)
    for name in ("glitch.txt", "glitch_held.txt"):
        time, out, msb = glitch_area.read_waveform(tmp_path / name)
        assert time[-1] == pytest.approx(4.6e-6)


def test_hold_that_misses_vddq_fails(tmp_path):
    code, printed = simulate("glitch_hold_misses.sp", tmp_path)
    assert code != 0
    assert "vddq_held_swing_mv" not in printed
    assert not (tmp_path / "glitch_held.txt").exists()
