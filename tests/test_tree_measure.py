"""Measurement code of the tree path bench."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
LINE = re.compile(r"^(\w+)\s*=\s*(.*)$")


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


@pytest.mark.parametrize("name, resistance_kohm", [("tree_known.sp", 120.0), ("tree_leaky.sp", 40.0)])
def test_tree_path_known(name, resistance_kohm, tmp_path):
    # The leaky case reads 20 kohm if the 5 nA leak is not taken out by the slope
    code, printed = simulate(name, tmp_path)
    assert code == 0
    (value,) = printed["path_kohm"]
    assert float(value) == pytest.approx(resistance_kohm, rel=1e-4)


@pytest.mark.parametrize("name", ["tree_missing_sel.sp", "tree_open_sel.sp", "tree_reversed.sp"])
def test_tree_path_bad_input_fails(name, tmp_path):
    code, printed = simulate(name, tmp_path)
    assert code != 0
    assert "path_kohm" not in printed
