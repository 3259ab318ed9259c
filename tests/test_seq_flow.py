"""Report parsing of the sequencer's flow script."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts" / "flow"))
import seq_flow  # noqa: E402

CASES = Path(__file__).with_name("cases")


def reversed_paths(name, tmp_path):
    """The same report with its paths in the opposite order."""
    text = (CASES / name).read_text()
    paths = ["Startpoint:" + path for path in re.split(r"^Startpoint:", text, flags=re.MULTILINE)[1:]]
    target = tmp_path / name
    target.write_text("".join(reversed(paths)))
    return target


def test_known_report():
    checks = seq_flow.worst_checks(CASES / "seq_timing_known.rpt")
    assert checks == {"setup": 4.545, "hold": 0.129, "recovery": 9.501, "removal": 0.251}
    assert seq_flow.worst_slack(checks) == 0.129


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_in_both_orders(order, tmp_path):
    path = CASES / "seq_timing_violated.rpt"
    if order == "reversed":
        path = reversed_paths(path.name, tmp_path)
    checks = seq_flow.worst_checks(path)

    # Two setup paths, 12.3 and 1.2 ns, and a wrapped hold endpoint
    assert checks == {"setup": 1.2, "hold": -0.042, "recovery": 9.0, "removal": 0.3}
    assert seq_flow.worst_slack(checks) == -0.042


def test_worst_picks_recovery_or_removal():
    checks = {"setup": 4.0, "hold": 0.3, "recovery": 2.0, "removal": 0.1}
    assert seq_flow.worst_slack(checks) == 0.1
    checks = {"setup": 0.5, "hold": 0.3, "recovery": -0.2, "removal": 0.4}
    assert seq_flow.worst_slack(checks) == -0.2


def test_unconstrained_clear_fails():
    checks = seq_flow.worst_checks(CASES / "seq_timing_no_async.rpt")
    assert checks == {"setup": 14.288, "hold": 0.129}
    with pytest.raises(seq_flow.ReportError, match="recovery, removal"):
        seq_flow.worst_slack(checks)


@pytest.mark.parametrize("name", ["seq_timing_garbled.rpt", "seq_timing_wrong_sign.rpt",
                                  "seq_timing_empty.rpt", "seq_timing_absent.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(seq_flow.ReportError):
        seq_flow.worst_checks(CASES / name)


def test_clean_route():
    assert seq_flow.route_violations(CASES / "seq_route_clean.log") == 0


def test_last_count_is_taken():
    # Counts run 14, 2, 3: the router's last word is 3
    assert seq_flow.route_violations(CASES / "seq_route_dirty.log") == 3


@pytest.mark.parametrize("name", ["seq_route_unfinished.log", "seq_route_garbled.log",
                                  "seq_route_absent.log"])
def test_bad_route_log_fails(name):
    with pytest.raises(seq_flow.ReportError):
        seq_flow.route_violations(CASES / name)
