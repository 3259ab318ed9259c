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


def overshoot_percent(time, out, edge):
    """Peak of OUT past its new level in percent of the step between its levels."""
    old, new = levels(time, out, edge)
    if abs(new - old) < 1e-6:
        raise ValueError(f"OUT does not step at the edge at {edge:.3e} s")
    return 100 * overshoot(time, out, edge) / abs(new - old)


def difference_area(time, out, other_time, other_out, edge):
    """Area of the difference between two runs of OUT over the window after the edge."""
    inside = (time >= edge) & (time <= edge + WINDOW)
    if other_time[0] > edge or other_time[-1] < edge + WINDOW:
        raise ValueError(f"the second run does not cover the window after {edge:.3e} s")
    other = np.interp(time[inside], other_time, other_out)
    return np.trapezoid(np.abs(out[inside] - other), time[inside])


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


def matching_edges(time, msb, held_time, held_msb):
    """The MSB edges of the run, refused unless the held run switches at the same times."""
    edges = edges_of(time, msb)
    held_edges = edges_of(held_time, held_msb)
    if any(abs(edge - held) > 1e-9 for edge, held in zip(edges, held_edges)):
        raise ValueError("the two runs change the code at different times")
    return edges


def split_terms(run, held, lsb):
    """Per edge: the loop's area, the droop's share of the area, OUT's shift by the droop and the overshoot.

    The held run has VDDQ tied to an ideal source, so its area and overshoot are the loop's alone.
    The droop's share is the run's area less the held run's, signed; the shift is the area between
    the two runs, which bounds what the droop can add once the loop no longer overshoots.
    """
    time, out, msb = run
    held_time, held_out, held_msb = held
    edges = matching_edges(time, msb, held_time, held_msb)
    for edge in edges:
        old, new = levels(held_time, held_out, edge)
        if not 0.5 < abs(new - old) / lsb < 1.5:
            raise ValueError(f"the held run steps by {abs(new - old) / lsb:.3f} LSB at {edge:.3e} s")
    loop = [excursion_area(held_time, held_out, edge) / lsb * 1e9 for edge in edges]
    droop = [excursion_area(time, out, edge) / lsb * 1e9 - share for edge, share in zip(edges, loop)]
    shift = [difference_area(time, out, held_time, held_out, edge) / lsb * 1e9 for edge in edges]
    percent = [overshoot_percent(held_time, held_out, edge) for edge in edges]
    return {"loop": loop, "droop": droop, "shift": shift, "percent": percent}


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lsb = (float(os.environ["SIGNOFF_VREFH"]) - float(os.environ["SIGNOFF_VREFL"])) / 32
        time, out, msb = read_waveform(run_dir / "glitch.txt")
        held = read_waveform(run_dir / "glitch_held.txt")
        areas = glitch_areas(time, out, msb, lsb)
        peaks = overshoots(time, out, msb, lsb)
        terms = split_terms((time, out, msb), held, lsb)
    except (KeyError, OSError, ValueError) as error:
        print(f"glitch_area: {error}", file=sys.stderr)
        return 1
    print(f"area_up_lsb_ns = {areas[0]:.6g}")
    print(f"area_down_lsb_ns = {areas[1]:.6g}")
    print(f"area_lsb_ns = {max(areas):.6g}")
    print(f"overshoot_up_lsb = {peaks[0]:.6g}")
    print(f"overshoot_down_lsb = {peaks[1]:.6g}")
    print(f"overshoot_lsb = {max(peaks):.6g}")

    # Print the two terms of the area and the loop's overshoot
    for name, key, worst in (("glitch_loop", "loop", max), ("glitch_droop", "droop", worst_magnitude),
                             ("droop_shift", "shift", max)):
        print(f"{name}_up_lsb_ns = {terms[key][0]:.6g}")
        print(f"{name}_down_lsb_ns = {terms[key][1]:.6g}")
        print(f"{name}_lsb_ns = {worst(terms[key]):.6g}")
    print(f"overshoot_up_pct = {terms['percent'][0]:.6g}")
    print(f"overshoot_down_pct = {terms['percent'][1]:.6g}")
    print(f"overshoot_pct = {max(terms['percent']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
