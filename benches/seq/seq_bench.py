#!/usr/bin/env python3
"""Sequencer bench around the analog model"""
import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
from seq_check import Wake, check, read_waveform  # noqa: E402

VDD = 1.2
VREFL = 0.15
VREFH = 0.45
IBIAS = 5e-6
CARD = ROOT / "model" / "cards" / "tt_1p20V_25C.mod"
OSDI = ROOT / "build" / "model" / "divtap.osdi"
SEQUENCER = ROOT / "build" / "seq" / "divtap_seq.vvp"
MACRO = ROOT / "netlist" / "divtap_macro.sp"

PERIOD = 20e-9
EDGE = 100e-12
FIRST_RISE = 5e-9
ACTION_DELAY = 5e-9
POINTS_PER_LINE = 8


def seconds(moment):
    return f"{moment * 1e9:.4f}".rstrip("0").rstrip(".") + "n"


class Stimulus:
    """CLK, EN, RST_N and the code, with every change placed a fixed time after a rising CLK edge."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.clock = [(0.0, 0.0)]
        self.edges = []
        self.next_rise = FIRST_RISE
        self.initial = {"en": 0, "rst_n": 1, "code": 0}
        self.changes = []

    def now(self):
        """Time of the next change: ACTION_DELAY after the last rising edge's midpoint."""
        if not self.edges:
            raise ValueError("run the clock before the first change")
        return self.edges[-1] + ACTION_DELAY

    def run(self, count):
        """Add count clock periods."""
        for _ in range(count):
            rise = self.next_rise
            self.clock += [(rise, 0.0), (rise + EDGE, self.vdd),
                           (rise + PERIOD / 2, self.vdd), (rise + PERIOD / 2 + EDGE, 0.0)]
            self.edges.append(rise + EDGE / 2)
            self.next_rise = rise + PERIOD

    def stop(self, duration, high=False):
        """Hold the clock low, or high from the last rising edge, for duration."""
        if high:
            self.clock[-2:] = [(moment + duration, level) for moment, level in self.clock[-2:]]
        self.next_rise += duration

    def set(self, name, value):
        self.changes.append((self.now(), name, value))

    def stop_time(self):
        return self.next_rise

    def levels(self, name, level_of):
        """PWL points of one input, level_of mapping the scheduled value to a voltage."""
        value = self.initial[name]
        points = [(0.0, level_of(value))]
        for moment, changed, new in self.changes:
            if changed != name:
                continue
            if level_of(new) != level_of(value):
                points += [(moment, level_of(value)), (moment + EDGE, level_of(new))]
            value = new
        return points

    def source(self, name, node, points):
        """A PWL source and its 200 ohm source resistance."""
        pairs = [f"{seconds(moment)} {level:.6g}" for moment, level in points]
        lines = [f"v{name} {node}_src 0 pwl("]
        for index in range(0, len(pairs), POINTS_PER_LINE):
            lines.append("+ " + " ".join(pairs[index:index + POINTS_PER_LINE]))
        lines[-1] += ")"
        lines.append(f"r{name} {node}_src {node} 200")
        return lines

    def text(self, title):
        lines = [f"* {title}", ""]
        lines += self.source("clk", "clk", self.clock)
        lines += self.source("en", "en", self.levels("en", lambda value: value * self.vdd))
        lines += self.source("rstn", "rst_n", self.levels("rst_n", lambda value: value * self.vdd))
        for bit in range(6):
            lines += self.source(f"code{bit}", f"code{bit}",
                                 self.levels("code", lambda value, bit=bit: (value >> bit & 1) * self.vdd))
        lines += ["", f".param stop_time={seconds(self.stop_time())}", ""]
        return "\n".join(lines)


def bench_program(stimulus):
    """Drive the bench's schedule. Returns the wakes that it means and the time at which the checks start."""
    wakes = []

    # Pulse RST_N low with EN low
    stimulus.run(1)
    stimulus.set("rst_n", 0)
    stimulus.run(3)
    stimulus.set("rst_n", 1)
    stimulus.run(5)
    start = stimulus.now()

    # Wake at code 63 and power down after READY
    stimulus.set("code", 63)
    stimulus.set("en", 1)
    stimulus.run(100)
    stimulus.set("en", 0)
    stimulus.run(20)
    wakes.append(Wake("full_wake", "ready", 63))

    # Take EN low before the clamp release, then after it
    stimulus.set("en", 1)
    stimulus.run(16)
    stimulus.set("en", 0)
    stimulus.run(10)
    wakes.append(Wake("en_low_before_clamp", "none"))
    stimulus.set("en", 1)
    stimulus.run(50)
    stimulus.set("en", 0)
    stimulus.run(10)
    wakes.append(Wake("en_low_after_clamp", "clamp"))

    # Change the code between the clamp release and READY
    stimulus.set("en", 1)
    stimulus.run(40)
    stimulus.set("code", 21)
    stimulus.run(60)
    stimulus.set("en", 0)
    stimulus.run(10)
    wakes.append(Wake("code_change", "ready", 21))

    # Pulse RST_N low after the clamp release
    stimulus.set("code", 63)
    stimulus.run(5)
    stimulus.set("en", 1)
    stimulus.run(60)
    stimulus.set("rst_n", 0)
    stimulus.run(5)
    stimulus.set("rst_n", 1)
    wakes.append(Wake("reset_during_wake", "clamp"))

    # Stop the clock low before the clamp release and high before READY
    stimulus.run(20)
    stimulus.stop(3e-6)
    stimulus.run(30)
    stimulus.stop(2e-6, high=True)
    stimulus.run(50)
    stimulus.set("en", 0)
    stimulus.run(10)
    wakes.append(Wake("clock_stopped", "ready", 63))
    return wakes, start


def fail(message):
    print(f"seq_bench: error: {message}")
    sys.exit(1)


def prepare(run_dir, stimulus):
    """Write the deck and what it includes into the run folder."""
    for path, hint in ((CARD, "the typical model card"), (OSDI, "make model"), (SEQUENCER, "make seq")):
        if not path.is_file():
            fail(f"{path} is missing ({hint})")
    (run_dir / "seq_bench.sp").write_text((HERE / "seq_bench.sp").read_text())
    (run_dir / "record.sp").write_text((HERE / "record.sp").read_text())
    (run_dir / "model_card.mod").write_text(CARD.read_text())
    (run_dir / "divtap_macro.sp").write_text(MACRO.read_text().replace("$ROOT", str(ROOT)))
    (run_dir / "stimulus.sp").write_text(stimulus.text("divtap sequencer bench stimulus")
                                         + f".param vdd={VDD} vrefl={VREFL} vrefh={VREFH} ibias={IBIAS}\n")

    # Load the model at start-up, keeping any start-up lines already there
    init = run_dir / ".spiceinit"
    lines = init.read_text().splitlines() if init.exists() else []
    for line in ("set num_threads=1", f"osdi {OSDI}"):
        if line not in lines:
            lines.append(line)
    init.write_text("\n".join(lines) + "\n")


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq_bench")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    stimulus = Stimulus(VDD)
    wakes, start = bench_program(stimulus)
    prepare(run_dir, stimulus)

    # Simulate
    print(f"seq_bench: simulating {stimulus.stop_time() * 1e6:.2f} us in {run_dir}", flush=True)
    wave = run_dir / "seq_wave.txt"
    wave.unlink(missing_ok=True)
    with open(run_dir / "seq_bench.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "seq_bench.sp"], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {run_dir / 'seq_bench.log'}")
    try:
        waveform = read_waveform(wave)
    except ValueError as error:
        fail(str(error))
    if waveform["time"][-1] < stimulus.stop_time() * (1 - 1e-6):
        fail(f"the waveform ends at {waveform['time'][-1] * 1e6:.3f} us, before the stimulus")

    # Check and report
    print(f"seq_bench: checking {len(wakes)} wakes on {len(waveform['time'])} points", flush=True)
    try:
        results = check(waveform, wakes, VDD, VREFL, VREFH, start)
    except ValueError as error:
        fail(str(error))
    failed = [result for result in results if not result.passed]
    for result in failed:
        print(f"FAILED {result.name}: {result.detail}")
    print(f"seq_bench: {len(results) - len(failed)} of {len(results)} checks passed")
    print(f"failures = {len(failed)}")


if __name__ == "__main__":
    main()
