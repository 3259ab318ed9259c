#!/usr/bin/env python3
"""Operating-point fallback count."""
import sys
from pathlib import Path


def count(folder):
    """Runs, points without a solution, transient points and gmin-stepped points in a run folder."""
    logs = sorted(Path(folder).rglob("run.log"))
    text = "".join(log.read_text(errors="replace") for log in logs)
    failed = text.count("could not be simulated")
    # Every failed point has tried the transient operating point first, so take those off
    transient = text.count("Transient op started") - failed
    stepped = text.count("Starting dynamic gmin")
    return len(logs), failed, transient, stepped


def main():
    status = 0
    for folder in sys.argv[1:]:
        runs, failed, transient, stepped = count(folder)
        if runs == 0:
            print(f"{folder}: no run.log")
            status = 1
            continue
        print(f"{folder}: runs {runs}, failed {failed}, transient {transient}, gmin stepped {stepped}")
    return status


if __name__ == "__main__":
    sys.exit(main())
