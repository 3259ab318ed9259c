"""Measurement code of the decode skew bench."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
LINE = re.compile(r"^(\w+)\s*=\s*(.*)$")
FIGURES = ("skew_ps", "skew_worst_bit")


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
