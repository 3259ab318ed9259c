#!/usr/bin/env python3
"""Datasheet curves from the sign-off benches."""
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt_1p20V_25C", "ss_1p08V_0C", "ff_1p32V_100C"]
COLOURS = {"tt_1p20V_25C": "tab:blue", "ss_1p08V_0C": "tab:orange", "ff_1p32V_100C": "tab:green"}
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
    """Read a table of numbers in columns, skipping blank and comment lines."""
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = [[float(value) for value in line.split()] for line in lines]
    if not rows or any(len(row) != columns for row in rows):
        raise ValueError(f"{path}: expected {columns} columns on every line")
    return list(zip(*rows))


def run_bench(bench, corner):
    """Run one bench at one corner in its own folder and return the run folder."""
    out = ROOT / "build" / "plots" / f"{bench}_{corner}"
    print(f"running {bench} at {corner}", flush=True)
    # signoff sim exits 1 when a row misses, crossing rows included, so judge the run by its files
    result = subprocess.run(["signoff", "sim", "signoff/divtap.toml", bench, "--corner", corner, "--out", str(out)],
                            cwd=ROOT, stdout=subprocess.DEVNULL)
    if result.returncode not in (0, 1):
        raise RuntimeError(f"signoff sim {bench} at {corner} failed with exit status {result.returncode}")
    print(f"finished {bench} at {corner}", flush=True)
    return out / "spec" / bench / corner


def finish(figure, axes, name, title):
    axes.set_title(title)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / name)
    plt.close(figure)
    print(f"wrote {name}")


def main():
    OUT.mkdir(parents=True, exist_ok=True)

    # Run the model bench, which also runs the transistors, with the psrr and wake benches beside it
    runs = [("model", corner) for corner in CORNERS] + [("psrr", corner) for corner in CORNERS]
    runs.append(("wake", "tt_1p20V_25C"))
    with ThreadPoolExecutor(max_workers=3) as pool:
        folders = dict(zip(runs, pool.map(lambda run: run_bench(*run), runs)))

    # Plot the error of every code, transistors and model
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        codes, transistors, model = read_columns(folders["model", corner] / "transfer_compared.txt", 3)
        axes.plot(codes, transistors, marker=".", color=COLOURS[corner], label=f"{corner}, extracted core")
        axes.plot(codes, model, linestyle="--", color=COLOURS[corner], label=f"{corner}, model")
    axes.axhline(0.4, color="gray", linestyle=":")
    axes.axhline(-0.4, color="gray", linestyle=":")
    axes.set_xlabel("code")
    axes.set_ylabel("absolute error (LSB)")
    finish(figure, axes, "transfer_error.png", "divtap absolute error")

    # Plot PSRR against frequency
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        frequency, psrr = read_table(folders["psrr", corner] / "psrr_code32.txt", 2)
        axes.semilogx(frequency, psrr, color=COLOURS[corner], label=corner)
    axes.axhline(40, color="gray", linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    finish(figure, axes, "psrr.png", "divtap PSRR from VDD at code 32, extracted core")

    # Plot the code 0 to 63 step, transistors and model
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        for run, style, source in (("chain_settling", "-", "extracted core"), ("model_settling", "--", "model")):
            time, out = read_columns(folders["model", corner] / run / "settle_waveform.txt", 2)
            axes.plot([(moment - STEP_TIME) * 1e6 for moment in time], out, linestyle=style,
                      color=COLOURS[corner], label=f"{corner}, {source}")
    axes.set_xlim(-0.1, 1.2)
    axes.set_xlabel("time after the code step (us)")
    axes.set_ylabel("OUT (V)")
    finish(figure, axes, "step.png", "divtap code 0 to 63 step into 2 pF")

    # Plot the wake at the typical corner
    time, enable, out, ready, bias, output_line = read_columns(folders["wake", "tt_1p20V_25C"] / "wake_waveform.txt", 6)
    microseconds = [moment * 1e6 for moment in time]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(microseconds, enable, label="EN")
    axes.plot(microseconds, ready, label="READY")
    axes.plot(microseconds, out, label="OUT, code 63")
    axes.plot(microseconds, bias, label="PB")
    axes.plot(microseconds, output_line, label="PO")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    finish(figure, axes, "wake.png", "divtap wake at tt_1p20V_25C, extracted core")
    return 0


if __name__ == "__main__":
    sys.exit(main())
