# divtap_seq through the OpenROAD flow

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_LIB = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
CORNERS = {
    "slow": PLATFORM_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": PLATFORM_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CHECKS = ("setup", "hold", "recovery", "removal")
STAGE = Path("ihp-sg13g2") / "divtap_seq" / "base"


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def route_violations(log_path):
    """Final DRC count of the detailed router, from its log."""
    log_text = read(log_path)
    done = log_text.rfind("[INFO DRT-0198] Complete detail routing.")
    if done < 0:
        raise ReportError("detailed routing did not complete")
    counts = [line for line in log_text[:done].splitlines() if "DRT-0199" in line]
    if not counts:
        raise ReportError("no violation count before the end of detailed routing")
    last = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*", counts[-1])
    if not last:
        raise ReportError(f"unreadable violation count: {counts[-1]!r}")
    return int(last.group(1))


def check_kind(endpoint, path_type):
    if "recovery check" in endpoint:
        return "recovery"
    if "removal check" in endpoint:
        return "removal"
    if path_type == "max":
        return "setup"
    if path_type == "min":
        return "hold"
    raise ReportError(f"unknown path type {path_type!r}")


def worst_checks(report_path):
    """Worst slack of each check kind in an OpenSTA report_checks report."""
    paths = re.split(r"^Startpoint:", read(report_path), flags=re.MULTILINE)[1:]
    if not paths:
        raise ReportError("no timing paths in the report")
    worst = {}
    for path in paths:
        endpoint = re.search(r"^Endpoint: (.*(?:\n\s+\(.*\))?)", path, re.MULTILINE)
        path_type = re.search(r"^Path Type: (\S+)", path, re.MULTILINE)
        slack = re.search(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$",
                          path, re.MULTILINE)
        if not (endpoint and path_type and slack):
            raise ReportError("a path without endpoint, type or slack")
        value = float(slack.group(1))
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise ReportError(f"slack {value} marked {slack.group(2)}")
        kind = check_kind(endpoint.group(1), path_type.group(1))
        worst[kind] = min(value, worst.get(kind, value))
    return worst


def worst_slack(checks):
    missing = [kind for kind in CHECKS if kind not in checks]
    if missing:
        raise ReportError("no path for " + ", ".join(missing))
    return min(checks[kind] for kind in CHECKS)


def run(command, log, cwd, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ReportError(f"{command[0]} failed, see {log}")


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    run_dir.mkdir(parents=True, exist_ok=True)
    cores = os.environ.get("NUM_CORES", "2")

    # Start the flow afresh
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(run_dir / folder, ignore_errors=True)
    print(f"seq_flow: running the flow in {run_dir}", flush=True)
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={HERE / 'config.mk'}",
         f"NUM_CORES={cores}"], run_dir / "flow.log", run_dir)

    results = run_dir / "results" / STAGE
    for name in ("6_final.gds", "6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise ReportError(f"the flow left no {name}")
    violations = route_violations(run_dir / "logs" / STAGE / "5_2_route.log")

    # Time each corner with its own Liberty and the extracted parasitics
    slacks = {}
    for corner, liberty in CORNERS.items():
        print(f"seq_flow: timing the {corner} corner", flush=True)
        report = run_dir / f"timing_{corner}.rpt"
        report.unlink(missing_ok=True)
        env = dict(os.environ, SEQ_ODB=str(results / "6_final.odb"), SEQ_SPEF=str(results / "6_final.spef"),
                   SEQ_LIBERTY=str(liberty), SEQ_SDC=str(HERE / "divtap_seq.sdc"), SEQ_REPORT=str(report))
        run(["openroad", "-no_splash", "-threads", cores, "-exit", str(HERE / "seq_timing.tcl")],
            run_dir / f"timing_{corner}.log", run_dir, env)
        checks = worst_checks(report)
        slacks[corner] = worst_slack(checks)
        print(f"seq_flow: {corner}: " + ", ".join(f"{kind} {checks[kind]:.3f} ns" for kind in CHECKS))

    # Keep a picture of the routed block
    routed = run_dir / "reports" / STAGE / "final_routing.webp.png"
    if routed.is_file():
        shutil.copyfile(routed, run_dir / "divtap_seq_routed.png")
        print(f"seq_flow: picture in {run_dir / 'divtap_seq_routed.png'}")

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.3f}")
    print(f"slack_fast_ns = {slacks['fast']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        sys.exit(1)
