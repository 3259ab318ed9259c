#!/usr/bin/env python3
"""divtap model bench."""
import os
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

CARD_NAME = "divtap_card"
BUFFER_CODES = (0, 16, 32, 48, 63)
RISE_TIME = 1e-6
FALL_TIME = 4e-6


class Bench:
    """One corner's run folder, its header and netlist, and the decks run there."""

    def __init__(self, environ):
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.corner = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.lsb = (float(environ["SIGNOFF_VREFH"]) - float(environ["SIGNOFF_VREFL"])) / 32
        except (KeyError, ValueError) as error:
            raise SystemExit(f"model: the sign-off environment is incomplete ({error})") from None
        for path in (self.folder, self.header, self.netlist):
            if not path.exists():
                raise SystemExit(f"model: {path} does not exist")
        self.osdi = self.folder / "divtap.osdi"

    def compile_model(self):
        log = self.folder / "openvaf.log"
        with log.open("w") as handle:
            result = subprocess.run(["openvaf", str(ROOT / "model" / "divtap.va"), "-o", str(self.osdi)],
                                    stdout=handle, stderr=subprocess.STDOUT)
        if result.returncode != 0 or not self.osdi.exists():
            raise fit.SimulationError(f"OpenVAF failed, see {log}")

    def run(self, name, deck):
        """Run a deck in its own folder and return what it printed."""
        started = time.monotonic()
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        (folder / "deck.sp").write_text(deck)
        with (folder / "run.log").open("w") as out, (folder / "run.err").open("w") as err:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out, stderr=err)
        printed = (folder / "run.log").read_text()
        if result.returncode != 0:
            raise fit.SimulationError(f"ngspice stopped with code {result.returncode} in {folder}")
        print(f"model: {name} ran in {time.monotonic() - started:.0f} s", flush=True)
        return printed

    def own_deck(self, name, **values):
        """A deck of this folder with the header, netlist and values filled in."""
        text = (HERE / f"{name}.sp").read_text()
        for key, value in {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": ROOT, **values}.items():
            text = text.replace(f"${key}", str(value))
        return text

    def bench_deck(self, name, card=None):
        """A bench of the project around the transistors, or around the model with card."""
        lines = (ROOT / "benches" / f"{name}.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
        top = [f"{lines[0]}, {'model' if card else 'transistors'}", f".include {self.header}"]
        if card:
            top += [f".include {card}", ".control", f"pre_osdi {self.osdi}", ".endc"]
        else:
            top += [f".include {self.netlist}"]
        body = []
        for line in lines[1:]:
            if card and line.endswith("/netlist/divtap.sp"):
                continue
            if card and line.startswith("xdut "):
                line = "n" + line[1:].rsplit(" ", 1)[0] + f" {CARD_NAME}"
                body.append(line)
                continue
            body.append(line)
        if card and not any(line.startswith("ndut ") for line in body):
            raise fit.SimulationError(f"benches/{name}.sp has no xdut line to put the model in")
        return "\n".join(top + body) + "\n"


def measure_taps(bench):
    printed = bench.run("taps", bench.own_deck("taps"))
    taps = fit.tagged_rows(printed, "tap", 6, count=64)
    if not np.array_equal(taps[:, 0], np.arange(64)):
        raise fit.SimulationError("the tap lines do not run from code 0 to 63")
    paths = fit.tagged_rows(printed, "path", 2, count=2)
    sel, high, low, string, decode = taps[:, 1:].T
    inl = fit.tap_inl(sel, high, low)
    fit.check_taps(inl)
    if np.any(paths[:, 1] <= 0):
        raise fit.SimulationError("a path resistance through the tree is not positive")
    if not np.array_equal(paths[:, 0], [0, 63]):
        raise fit.SimulationError("the path lines are not those of codes 0 and 63")
    return {"sel": sel, "inl": inl, "r_string": float(np.mean((high - low) / string)),
            "i_decode": float(np.mean(decode)), "r_path0": paths[0, 1], "r_path63": paths[1, 1]}


def measure_core(bench, taps):
    levels = " ".join(f"{taps['sel'][code]:.6f}" for code in BUFFER_CODES)
    printed = bench.run("core_dc", bench.own_deck("core_dc", LEVELS=levels, VDD=bench.vdd,
                                                  RSEL=f"{taps['r_path0']:.0f}"))
    buffer = fit.tagged_rows(printed, "line", 4, count=len(BUFFER_CODES))
    pin = fit.tagged_rows(printed, "pin", 2, count=3)
    down = fit.tagged_rows(printed, "down", 2, count=1)
    sel, out, supply, pin_current = buffer.T
    gain_error, vos, residual = fit.buffer_line(sel, out)
    vt_bias, k_bias = fit.square_law(pin[:, 1], pin[:, 0])
    return {"gain_error": gain_error, "vos": vos, "residual": residual, "vt_bias": vt_bias, "k_bias": k_bias,
            "i_active": float(np.mean(supply - pin_current)) + taps["i_decode"],
            "i_pd": float(down[0, 0]) + taps["i_decode"]}


def measure_step(bench, taps):
    deck = bench.own_deck("core_step", LOW=f"{taps['sel'][0]:.6f}", HIGH=f"{taps['sel'][63]:.6f}",
                          RSEL_RISE=f"{taps['r_path63']:.0f}", RSEL_FALL=f"{taps['r_path0']:.0f}")
    bench.run("core_step", deck)
    band = 0.5 * bench.lsb
    values = {}
    for edge, step_time, sign in (("rise", RISE_TIME, 1), ("fall", FALL_TIME, -1)):
        time_points, (out, _) = fit.read_waveform(bench.folder / "core_step" / f"{edge}.txt", 2)
        step = np.interp(step_time + 3e-6, time_points, out) - np.interp(step_time, time_points, out)
        slew = sign * fit.edge_slope(time_points, out, step_time)
        if sign * step <= 0 or slew <= 0:
            raise fit.SimulationError(f"the core's {edge} edge at {step_time * 1e6:g} us goes the wrong way")
        settle = fit.settling_time(time_points, out, step_time, band)
        values.update({f"slew_{edge}": slew, f"tau_{edge}": fit.fit_tau(step, slew, settle, band),
                       f"settle_{edge}": settle})
    return values


def write_card(bench, values):
    parameters = [("gain_error", values["gain_error"]), ("vos", values["vos"]),
                  ("tau_rise", values["tau_rise"]), ("tau_fall", values["tau_fall"]),
                  ("slew_rise", values["slew_rise"]), ("slew_fall", values["slew_fall"]),
                  ("r_string", values["r_string"]), ("vt_bias", values["vt_bias"]),
                  ("k_bias", values["k_bias"]), ("i_active", values["i_active"]), ("i_pd", values["i_pd"])]
    parameters += [(f"inl{code}", inl) for code, inl in enumerate(values["inl"])]
    lines = [f"* divtap model card at {bench.corner}, generated by benches/model/model_bench.py"
             " (the model bench, make model-cards); do not edit",
             "* Load the compiled model first, with pre_osdi build/model/divtap.osdi (make model)"]
    card = bench.folder / f"{CARD_NAME}.mod"
    card.write_text("\n".join(lines) + "\n" + fit.card_text(dict(parameters), CARD_NAME))
    return card


def transfer_errors(bench, name, card=None):
    printed = bench.run(name, bench.bench_deck("transfer", card))
    errors = fit.indexed_vector((bench.folder / name / "transfer_errors.txt").read_text(), 64)
    fit.check_printed_worst(errors, fit.figure(printed, "abs_error_lsb"))
    return errors


def settling(bench, name, card=None):
    return fit.figure(bench.run(name, bench.bench_deck("settling", card)), "settle_us")


def main():
    bench = Bench(os.environ)
    print(f"model: fitting the model at {bench.corner} in {bench.folder}", flush=True)
    try:
        bench.compile_model()

        # Run the transistors' transfer beside the fit
        # The transfer needs nothing from the fit and is the longest run, so it takes a second
        # ngspice process of one thread; every other run waits its turn in this one.
        with ThreadPoolExecutor(max_workers=1) as pool:
            chain_transfer = pool.submit(transfer_errors, bench, "chain_transfer")
            taps = measure_taps(bench)
            core = measure_core(bench, taps)
            step = measure_step(bench, taps)
            card = write_card(bench, {**taps, **core, **step})

            settle_transistors = settling(bench, "chain_settling")
            model = transfer_errors(bench, "model_transfer", card)
            settle_model = settling(bench, "model_settling", card)
            transistors = chain_transfer.result()
    except (fit.SimulationError, OSError) as error:
        print(f"model: failed: {error}", flush=True)
        return 1

    agreement, agreement_code = fit.worst_difference(transistors, model)
    model_error, model_code = fit.worst_magnitude(model)
    transistor_error, _ = fit.worst_magnitude(transistors)
    np.savetxt(bench.folder / "transfer_compared.txt", np.column_stack([np.arange(64), transistors, model]),
               fmt=["%d", "%.6f", "%.6f"], header="code transistors_lsb model_lsb")

    figures = {
        "agreement_lsb": agreement, "agreement_code": agreement_code,
        "model_abs_error_lsb": model_error, "model_abs_error_code": model_code,
        "transistor_abs_error_lsb": transistor_error,
        "settle_transistor_us": settle_transistors, "settle_model_us": settle_model,
        "settle_diff_us": settle_model - settle_transistors,
        "gain_error_pct": core["gain_error"] * 100, "vos_mv": core["vos"] * 1e3,
        "line_residual_lsb": core["residual"] / bench.lsb,
        "tau_rise_ns": step["tau_rise"] * 1e9, "tau_fall_ns": step["tau_fall"] * 1e9,
        "slew_rise_v_per_us": step["slew_rise"] * 1e-6,
        "slew_fall_v_per_us": step["slew_fall"] * 1e-6,
        "core_settle_rise_us": step["settle_rise"] * 1e6, "core_settle_fall_us": step["settle_fall"] * 1e6,
        "r_string_kohm": taps["r_string"] * 1e-3,
        "r_path0_kohm": taps["r_path0"] * 1e-3, "r_path63_kohm": taps["r_path63"] * 1e-3,
        "i_active_ua": core["i_active"] * 1e6, "i_pd_na": core["i_pd"] * 1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
