#!/usr/bin/env python3
"""Glitch area of the code-change bench."""
import os
import sys
from pathlib import Path

import numpy as np

WINDOW = 1.5e-6
QUIET = 100e-9


def read_waveform(path):
    """Read time, OUT and the MSB drive from an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable waveform ({error})") from None
    if data.shape[1] < 4 or data.shape[0] < 10:
        raise ValueError(f"{path}: expected at least 10 rows of time, OUT, time, MSB")
    time, out, msb = data[:, 0], data[:, 1], data[:, 3]
    if not np.all(np.diff(time) > 0):
        raise ValueError(f"{path}: time does not increase")
    if not np.all(np.isfinite(out)):
        raise ValueError(f"{path}: OUT has a value that is not finite")
    return time, out, msb


def msb_edges(time, msb):
    """Times at which the MSB drive crosses half its swing, rising and falling."""
    half = (msb.max() + msb.min()) / 2
    above = msb > half
    edges = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (half - msb[index]) / (msb[index + 1] - msb[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return edges


def levels(time, out, edge):
    """Mean OUT over the quiet interval before the edge and at the end of the window after it."""
    before = out[(time >= edge - QUIET) & (time < edge)]
    after = out[(time > edge + WINDOW - QUIET) & (time <= edge + WINDOW)]
    if before.size == 0 or after.size == 0:
        raise ValueError(f"edge at {edge:.3e} s lacks a quiet interval on one side")
    return before.mean(), after.mean()


def excursion_area(time, out, edge):
    """Area of OUT outside the band between its levels before and after the edge."""
    old, new = levels(time, out, edge)
    low, high = min(old, new), max(old, new)
    inside = (time >= edge) & (time <= edge + WINDOW)
    excess = np.maximum(out[inside] - high, 0) + np.maximum(low - out[inside], 0)
    return np.trapezoid(excess, time[inside])


def overshoot(time, out, edge):
    """Peak of OUT past its new level, in the direction of the step, within the window."""
    old, new = levels(time, out, edge)
    direction = 1.0 if new >= old else -1.0
    inside = (time >= edge) & (time <= edge + WINDOW)
    return max(float(np.max(direction * (out[inside] - new))), 0.0)


def edges_of(time, msb):
    edges = msb_edges(time, msb)
    if len(edges) != 2:
        raise ValueError(f"expected two MSB edges, found {len(edges)}")
    return edges


def glitch_areas(time, out, msb, lsb):
    """Area in LSB ns at each MSB edge, in the order of the edges."""
    return [excursion_area(time, out, edge) / lsb * 1e9 for edge in edges_of(time, msb)]


def overshoots(time, out, msb, lsb):
    """Overshoot past the new level in LSB at each MSB edge, in the order of the edges."""
    return [overshoot(time, out, edge) / lsb for edge in edges_of(time, msb)]


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lsb = (float(os.environ["SIGNOFF_VREFH"]) - float(os.environ["SIGNOFF_VREFL"])) / 32
        time, out, msb = read_waveform(run_dir / "glitch.txt")
        areas = glitch_areas(time, out, msb, lsb)
        peaks = overshoots(time, out, msb, lsb)
    except (KeyError, OSError, ValueError) as error:
        print(f"glitch_area: {error}", file=sys.stderr)
        return 1
    print(f"area_up_lsb_ns = {areas[0]:.6g}")
    print(f"area_down_lsb_ns = {areas[1]:.6g}")
    print(f"area_lsb_ns = {max(areas):.6g}")
    print(f"overshoot_up_lsb = {peaks[0]:.6g}")
    print(f"overshoot_down_lsb = {peaks[1]:.6g}")
    print(f"overshoot_lsb = {max(peaks):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
