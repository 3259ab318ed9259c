"""String tap measurement."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
LINE = re.compile(r"^(\w+)\s*=\s*(.*)$")
FIGURES = ("tap_error_lsb", "tap_error_worst_code", "string_current_ua", "string_resistance_kohm")


def simulate(name, tmp_path):
    """Run a case deck as the sign-off tool would, and return the exit code and the printed lines."""
    print(f"running {name}")
    deck = (CASES / name).read_text().replace("$ROOT", str(ROOT))
    (tmp_path / name).write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    printed = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line.strip())
        if match:
            printed.setdefault(match[1], []).append(match[2])
    return result.returncode, printed


def figure(printed, name):
    (value,) = printed[name]
    return float(value)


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
