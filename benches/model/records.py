#!/usr/bin/env python3
"""divtap model records."""
import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
import fit  # noqa: E402

MISMATCH_LIBS = re.compile(r"^(\.lib \S+ (?:mos_\w\w|res_\w+|cap_\w+))$", re.MULTILINE)


def run(folder, deck, spice_init):
    """Run a deck in its own folder and return what it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    with (folder / "run.log").open("w") as out, (folder / "run.err").open("w") as err:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out, stderr=err,
                                env={**os.environ, "SPICE_USERINIT_DIR": str(spice_init)})
    if result.returncode != 0:
        raise fit.SimulationError(f"ngspice stopped with code {result.returncode} in {folder}")
    return (folder / "run.log").read_text()


def fill(name, values):
    text = (HERE / f"{name}.sp").read_text()
    for key, value in {"ROOT": ROOT, **values}.items():
        text = text.replace(f"${key}", str(value))
    return text


def read_card(path):
    """The parameters of a model card."""
    text = path.read_text()
    pairs = re.findall(r"(\w+)=(" + fit.NUMBER + ")", text)
    card = {name: float(value) for name, value in pairs}
    missing = {"gain_error", "vos", *(f"inl{code}" for code in range(64))} - set(card)
    if missing:
        raise fit.SimulationError(f"{path}: the card lacks {', '.join(sorted(missing))}")
    return card


# Settling of every code-to-code step

def step_matrix(source, out, spice_init, lsb, jobs):
    """Settling time of each step from code a to code b, in us, by the model."""
    blocks = [(first, first + 64 // (2 * jobs)) for first in range(0, 64, 64 // (2 * jobs))]

    def run_block(block):
        first, last = block
        deck = fill("step_matrix", {"HEADER": source / "header.spice", "CARD": source / "divtap_card.mod",
                                    "OSDI": source / "divtap.osdi", "BAND": f"{0.5 * lsb:.9g}",
                                    "FIRST": first, "LAST": last})
        printed = run(out / f"steps_{first}", deck, spice_init)
        rows = fit.tagged_rows(printed, "step", 3, count=(last - first) * 63)
        print(f"records: steps from codes {first} to {last - 1} done", flush=True)
        return rows

    with ThreadPoolExecutor(jobs) as pool:
        rows = np.vstack(list(pool.map(run_block, blocks)))
    matrix = np.full((64, 64), np.nan)
    for start, end, settle in rows:
        matrix[int(start), int(end)] = settle * 1e6
    np.fill_diagonal(matrix, 0)
    if np.any(np.isnan(matrix)) or np.any(matrix[~np.eye(64, dtype=bool)] <= 0):
        raise fit.SimulationError("a step has no settling time")
    return matrix


# Absolute error with string and offset mismatch

def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch libraries and the given seed."""
    header, libraries = MISMATCH_LIBS.subn(r"\1_mismatch", header)
    header, seeds = re.subn(r"\bseed=\d+", f"seed={seed}", header)
    if libraries != 4 or seeds != 1:
        raise fit.SimulationError("the header lacks the MOS, resistor and capacitor libraries or the seed")
    return header


def mismatch_sample(source, out, spice_init, seed, taps, path_resistance):
    """Tap voltages, reference pins and the buffer line of one sample; seed 0 is the nominal run."""
    header = (source / "header.spice").read_text()
    if seed:
        header = mismatch_header(header, seed)
    folder = out / f"sample_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    deck = fill("mismatch", {"HEADER": folder / "header.spice", "NETLIST": source / "cells.spice",
                             "LOW": f"{taps[0]:.6f}", "HIGH": f"{taps[-1]:.6f}", "RSEL": f"{path_resistance:.0f}"})
    printed = run(folder, deck, spice_init)
    tap_rows = fit.tagged_rows(printed, "tap", 2, count=64)
    if not np.array_equal(tap_rows[:, 0], np.arange(64)):
        raise fit.SimulationError(f"sample {seed}: the tap lines do not run from 0 to 63")
    (high, low), = fit.tagged_rows(printed, "pins", 2, count=1)
    buffer = fit.tagged_rows(printed, "line", 2, count=2)
    gain = (buffer[1, 1] - buffer[0, 1]) / (buffer[1, 0] - buffer[0, 0])
    vos = buffer[0, 1] / gain - buffer[0, 0]
    return fit.tap_inl(tap_rows[:, 1], high, low), gain / 2 - 1, vos


def header_parameter(header, name):
    match = re.search(rf"^\.param {name}=({fit.NUMBER})$", header, re.MULTILINE)
    if not match:
        raise fit.SimulationError(f"the header has no parameter {name}")
    return float(match[1])


def mismatch_errors(source, out, spice_init, card, samples, jobs, corner):
    """Each sample's card, as the nominal card moved by that sample's string and core mismatch."""
    taps_log = (source / "taps" / "run.log").read_text()
    taps = fit.tagged_rows(taps_log, "tap", 6, count=64)[:, 1]
    paths = fit.tagged_rows(taps_log, "path", 2, count=2)[:, 1]

    def sample(seed):
        result = mismatch_sample(source, out, spice_init, seed, taps, paths[0])
        if seed and seed % 50 == 0:
            print(f"records: {seed} mismatch samples done", flush=True)
        return result

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(sample, range(samples + 1)))
    (inl_nominal, gain_nominal, vos_nominal), drawn = results[0], results[1:]
    if np.std([vos for _, _, vos in drawn]) == 0:
        raise fit.SimulationError("every sample has the same offset, so no mismatch was drawn")

    # Write one card a sample
    lines = [f"* divtap model records: {samples} mismatch samples at {corner}"]
    buffers = []
    for index, (inl, gain_error, vos) in enumerate(drawn, 1):
        moved = dict(card)
        moved["gain_error"] = card["gain_error"] + gain_error - gain_nominal
        moved["vos"] = card["vos"] + vos - vos_nominal
        for code in range(64):
            moved[f"inl{code}"] = card[f"inl{code}"] + inl[code] - inl_nominal[code]
        lines.append(fit.card_text(moved, f"card_{index}"))
        buffers.append([moved["gain_error"], moved["vos"]])
    (out / "sample_cards.mod").write_text("\n".join(lines))

    # Run the model of every sample over the 64 codes
    benches = [f"xsample_{index} vdd code0 code1 code2 code3 code4 code5 bias_en clamp out_{index} bench_{index}"
               for index in range(1, samples + 1)]
    subcircuits = [fill("sample_bench", {"INDEX": index}) for index in range(1, samples + 1)]
    header = (source / "header.spice").read_text()
    low, high = header_parameter(header, "vrefl"), header_parameter(header, "vrefh")
    deck = fill("mismatch_transfer", {"HEADER": source / "header.spice", "CARDS": out / "sample_cards.mod",
                                      "OSDI": source / "divtap.osdi", "SUBCIRCUITS": "\n".join(subcircuits),
                                      "BENCHES": "\n".join(benches), "SAMPLES": samples,
                                      "VREFL": low, "LSB": f"{(high - low) / 32:.9g}"})
    printed = run(out / "transfer", deck, spice_init)
    rows = fit.tagged_rows(printed, "error", 3, count=64 * samples)
    errors = np.full((samples, 64), np.nan)
    for code, index, error in rows:
        errors[int(index) - 1, int(code)] = error
    if np.any(np.isnan(errors)):
        raise fit.SimulationError("a sample lacks the error of a code")
    return errors, np.array(buffers)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="run folder of the model bench at one corner")
    parser.add_argument("out", type=Path)
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    source, out = arguments.source.resolve(), arguments.out.resolve()
    corner = source.name
    spice_init = source.parents[2] / "spice"
    out.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        card = read_card(source / "divtap_card.mod")
        header = (source / "header.spice").read_text()
        lsb = (header_parameter(header, "vrefh") - header_parameter(header, "vrefl")) / 32
        print(f"records: {corner}, settling of every step by the model", flush=True)
        matrix = step_matrix(source, out, spice_init, lsb, arguments.jobs)
        print(f"records: {corner}, {arguments.samples} mismatch samples of the string, tree and core",
              flush=True)
        errors, lines = mismatch_errors(source, out, spice_init, card, arguments.samples, arguments.jobs, corner)
    except (fit.SimulationError, OSError) as error:
        print(f"records: failed: {error}", flush=True)
        return 1

    # Write the results
    np.savetxt(out / "step_settle_us.txt", matrix, fmt="%.4f",
               header=f"{corner}: settling time in us of the step from code row to code column, model")
    worst = np.max(np.abs(errors), axis=1)
    np.savetxt(out / "mismatch_abs_error_lsb.txt",
               np.column_stack([np.arange(1, len(worst) + 1), worst, np.argmax(np.abs(errors), axis=1),
                                lines[:, 0] * 100, lines[:, 1] * 1e3]),
               fmt=["%d", "%.4f", "%d", "%.4f", "%.4f"],
               header=f"{corner}: seed, worst absolute error in LSB, its code, gain error in %, offset in mV, model")
    start, end = np.unravel_index(np.argmax(matrix), matrix.shape)
    summary = {
        "worst_step_settle_us": matrix[start, end], "worst_step_from": start, "worst_step_to": end,
        "mean_step_settle_us": matrix[~np.eye(64, dtype=bool)].mean(),
        "samples": len(worst), "abs_error_mean_lsb": worst.mean(), "abs_error_sigma_lsb": worst.std(ddof=1),
        "abs_error_worst_lsb": worst.max(), "share_within_0p4_lsb": np.mean(worst <= 0.4),
        "share_within_1_lsb": np.mean(worst <= 1.0), "offset_sigma_mv": lines[:, 1].std(ddof=1) * 1e3,
        "gain_error_sigma_pct": lines[:, 0].std(ddof=1) * 100,
    }
    text = "\n".join(f"{name} = {value:.4g}" for name, value in summary.items()) + "\n"
    (out / "summary.txt").write_text(f"# {corner}, model records\n" + text)
    print(f"records: {corner} done in {time.monotonic() - started:.0f} s")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
