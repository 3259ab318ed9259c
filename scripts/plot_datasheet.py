#!/usr/bin/env python3
"""Datasheet curves from the sign-off benches."""
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt_1p20V_25C", "ss_1p08V_0C", "ff_1p32V_100C"]
OUT = ROOT / "doc" / "plots"
STEP_TIME = 1e-6


def read_table(path, columns):
    """Read the numeric rows of an ngspice print table."""
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == columns + 1 and fields[0].isdigit():
            rows.append([float(value) for value in fields[1:]])
    if not rows:
        raise ValueError(f"{path}: no data rows")
    return list(zip(*rows))


def read_columns(path, columns):
    """Read a wrdata file with one time column."""
    rows = [[float(value) for value in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != columns for row in rows):
        raise ValueError(f"{path}: expected {columns} columns on every line")
    return list(zip(*rows))


def run_bench(bench, corner):
    """Run one bench at one corner in its own folder and return the run folder."""
    out = ROOT / "build" / "plots" / f"{bench}_{corner}"
    print(f"running {bench} at {corner}", flush=True)
    subprocess.run(["signoff", "sim", "signoff/divtap.toml", bench, "--corner", corner, "--out", str(out)],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return out / "spec" / bench / corner


def main():
    OUT.mkdir(parents=True, exist_ok=True)

    # Plot the error of every code
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        (errors,) = read_table(run_bench("transfer", corner) / "transfer_errors.txt", 1)
        axes.plot(range(len(errors)), errors, marker=".", label=corner)
    axes.axhline(0.4, color="gray", linestyle="--")
    axes.axhline(-0.4, color="gray", linestyle="--")
    axes.set_xlabel("code")
    axes.set_ylabel("absolute error (LSB)")
    axes.set_title("divtap absolute error, extracted core")
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "transfer_error.png")
    print("wrote transfer_error.png")

    # Plot PSRR against frequency
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        frequency, psrr = read_table(run_bench("psrr", corner) / "psrr_code32.txt", 2)
        axes.semilogx(frequency, psrr, label=corner)
    axes.axhline(40, color="gray", linestyle="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("divtap PSRR from VDD at code 32, extracted core")
    axes.legend(fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "psrr.png")
    print("wrote psrr.png")

    # Plot the code 0 to 63 step
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        time, out = read_columns(run_bench("settling", corner) / "settle_waveform.txt", 2)
        axes.plot([(t - STEP_TIME) * 1e6 for t in time], out, label=corner)
    axes.set_xlim(-0.1, 1.5)
    axes.set_xlabel("time after the code step (us)")
    axes.set_ylabel("OUT (V)")
    axes.set_title("divtap code 0 to 63 step into 2 pF, extracted core")
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "step.png")
    print("wrote step.png")

    # Plot the wake at the typical corner
    time, enable, out, ready, bias = read_columns(run_bench("wake", "tt_1p20V_25C") / "wake_waveform.txt", 5)
    microseconds = [t * 1e6 for t in time]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(microseconds, enable, label="EN")
    axes.plot(microseconds, ready, label="READY")
    axes.plot(microseconds, out, label="OUT, code 63")
    axes.plot(microseconds, bias, label="PB")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title("divtap wake at tt_1p20V_25C, extracted core")
    axes.legend(fontsize=8, loc="center right")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "wake.png")
    print("wrote wake.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
