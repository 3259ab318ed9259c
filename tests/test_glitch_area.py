"""Glitch area measurement of the glitch bench."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import glitch_area  # noqa: E402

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
