"""Case decks run through ngspice with the project's measurement includes."""
import re
import subprocess
from pathlib import Path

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


def figure(printed, name):
    (value,) = printed[name]
    return float(value)


def assert_refused(code, printed, names):
    assert code != 0
    assert not set(names) & set(printed)
