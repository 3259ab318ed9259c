"""Sequencer bench checks"""
from dataclasses import dataclass

import numpy as np

CLAMP_EDGE = 32
READY_EDGE = 96
OUT_FLOOR = 1e-3
OUT_TOLERANCE_LSB = 0.5

# Each output must follow its CLK edge, or EN or RST_N falling, within 1 ns.
# The bridges and d_cosim take about 0.25 ns, and the window stays far inside a 20 ns period.
WINDOW = 1e-9

# Hold OUT below its floor from 50 ns after a clear, so that the clamp has discharged the load
CLAMP_SETTLE = 50e-9

OUTPUTS = ("bias_en", "clamp", "ready")
COLUMNS = {
    "clk": "v(clk)",
    "en": "v(en)",
    "rst_n": "v(rst_n)",
    "bias_en": "v(xdut.bias_en)",
    "clamp": "v(xdut.clamp)",
    "ready": "v(ready)",
    "out": "v(out)",
}
POWER_DOWN = {"bias_en": False, "clamp": True, "ready": False}
REACH = ("none", "clamp", "ready")


@dataclass(frozen=True)
class Wake:
    """One interval with EN and RST_N both high, as the stimulus means it."""
    name: str
    reach: str
    code: int = 63


@dataclass(frozen=True)
class Check:
    name: str
    passed: bool
    detail: str


def read_waveform(path):
    """Read the named columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read the waveform ({error.strerror})") from None
    if not header or header[0] != "time":
        raise ValueError(f"{path}: the first line does not name the columns, starting with time")
    missing = [column for column in COLUMNS.values() if column not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 10:
        raise ValueError(f"{path}: fewer than 10 rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a row is not a list of numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: the rows do not all have {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    time = data[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise ValueError(f"{path}: time goes backwards")
    waveform = {"time": time}
    for name, column in COLUMNS.items():
        waveform[name] = data[:, header.index(column)]
    return waveform


def crossings(time, values, level):
    """Times and directions (+1 rising, -1 falling) at which values cross level, by linear interpolation."""
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        found.append((time[index] + fraction * (time[index + 1] - time[index]), 1 if above[index + 1] else -1))
    return found


def active_intervals(waveform, half, start):
    """Start and end of each interval after start with EN and RST_N both high; end is None if it lasts."""
    time = waveform["time"]
    events = sorted([(moment, "en", direction) for moment, direction in crossings(time, waveform["en"], half)]
                    + [(moment, "rst_n", direction) for moment, direction in crossings(time, waveform["rst_n"], half)])
    level = {name: bool(np.interp(start, time, waveform[name]) > half) for name in ("en", "rst_n")}
    if level["en"] and level["rst_n"]:
        raise ValueError(f"EN and RST_N are both high at {start * 1e9:.2f} ns, where the checks start")
    intervals = []
    for moment, name, direction in events:
        if moment <= start:
            continue
        was_active = level["en"] and level["rst_n"]
        level[name] = direction > 0
        is_active = level["en"] and level["rst_n"]
        if is_active and not was_active:
            intervals.append([moment, None])
        elif was_active and not is_active:
            intervals[-1][1] = moment
    return [tuple(interval) for interval in intervals]


def nanoseconds(moment):
    return f"{moment * 1e9:.2f} ns"


def compare_events(measured, expected):
    """Match measured crossings against expected (trigger, direction, label) events in order, within WINDOW."""
    words = {1: "rise", -1: "fall"}
    for index, (trigger, direction, label) in enumerate(expected):
        if index >= len(measured):
            return False, f"no {words[direction]} after {label} at {nanoseconds(trigger)}"
        moment, measured_direction = measured[index]
        if measured_direction != direction:
            return False, f"{words[measured_direction]} at {nanoseconds(moment)}, expected a {words[direction]} " \
                          f"after {label} at {nanoseconds(trigger)}"
        if not trigger <= moment <= trigger + WINDOW:
            return False, f"{words[direction]} at {nanoseconds(moment)}, expected {nanoseconds(trigger)} to " \
                          f"{nanoseconds(trigger + WINDOW)} ({label})"
    if len(measured) > len(expected):
        moment, direction = measured[len(expected)]
        return False, f"unexpected {words[direction]} at {nanoseconds(moment)}"
    return True, ""


def within(events, low, high):
    return [(moment, direction) for moment, direction in events if low < moment <= high]


def check_power_down(name, waveform, output_edges, half, low, high, settle_from):
    """Outputs at their power-down levels with no transition, and OUT at VSS, over (low, high]."""
    time = waveform["time"]
    results = []
    wrong = []
    for output in OUTPUTS:
        level = bool(np.interp(low, time, waveform[output]) > half)
        if level != POWER_DOWN[output]:
            wrong.append(f"{output} {'high' if level else 'low'} at {nanoseconds(low)}")
        for moment, direction in within(output_edges[output], low, high):
            wrong.append(f"{output} {'rises' if direction > 0 else 'falls'} at {nanoseconds(moment)}")
    results.append(Check(f"{name}.levels", not wrong, "; ".join(wrong)))

    inside = (time >= settle_from) & (time <= high)
    if settle_from >= high or not inside.any():
        results.append(Check(f"{name}.out", False, f"no time to check OUT between {nanoseconds(settle_from)} "
                                                   f"and {nanoseconds(high)}"))
    else:
        worst = np.abs(waveform["out"][inside]).max()
        results.append(Check(f"{name}.out", worst < OUT_FLOOR,
                             f"OUT reaches {worst * 1e3:.3f} mV, expected below {OUT_FLOOR * 1e3:.1f} mV"))
    return results


def check_wake(wake, waveform, output_edges, clock_edges, interval, lsb, zero):
    """Counted edges, output transitions and OUT at READY of one wake."""
    start, end = interval
    stop = waveform["time"][-1] if end is None else end
    edges = [moment for moment in clock_edges if start < moment < stop]
    results = []

    # Count the edges against what the stimulus meant
    reached = "ready" if len(edges) >= READY_EDGE else "clamp" if len(edges) >= CLAMP_EDGE else "none"
    results.append(Check(f"{wake.name}.edges", reached == wake.reach,
                         f"{len(edges)} rising CLK edges from {nanoseconds(start)}, "
                         f"so {reached} is reached where the schedule expects {wake.reach}"))

    # List the transitions each output must make
    expected = {"bias_en": [(start, 1, "EN and RST_N high")], "clamp": [], "ready": []}
    if len(edges) >= CLAMP_EDGE:
        expected["clamp"].append((edges[CLAMP_EDGE - 1], -1, f"edge {CLAMP_EDGE}"))
    if len(edges) >= READY_EDGE:
        expected["ready"].append((edges[READY_EDGE - 1], 1, f"edge {READY_EDGE}"))
    if end is not None:
        expected["bias_en"].append((end, -1, "EN or RST_N low"))
        if expected["clamp"]:
            expected["clamp"].append((end, 1, "EN or RST_N low"))
        if expected["ready"]:
            expected["ready"].append((end, -1, "EN or RST_N low"))

    # Match them within the window
    for output in OUTPUTS:
        passed, detail = compare_events(within(output_edges[output], start, stop + WINDOW), expected[output])
        results.append(Check(f"{wake.name}.{output}", passed, detail))

    # Compare OUT with the ideal level where READY rises
    if wake.reach == "ready":
        rises = [moment for moment, direction in within(output_edges["ready"], start, stop) if direction > 0]
        if not rises:
            results.append(Check(f"{wake.name}.out_at_ready", False, "READY does not rise"))
        else:
            out = float(np.interp(rises[0], waveform["time"], waveform["out"]))
            ideal = zero + wake.code * lsb
            error = (out - ideal) / lsb
            results.append(Check(f"{wake.name}.out_at_ready", abs(error) <= OUT_TOLERANCE_LSB,
                                 f"OUT {out * 1e3:.2f} mV at READY ({nanoseconds(rises[0])}), "
                                 f"{error:+.3f} LSB from code {wake.code}"))
    return results


def check(waveform, wakes, vdd, vrefl, vrefh, start):
    """Every check of the run; the waveform must already be read. Returns a list of Check."""
    if any(wake.reach not in REACH for wake in wakes):
        raise ValueError("a wake's reach must be one of " + ", ".join(REACH))
    half = vdd / 2
    time = waveform["time"]
    if not time[0] <= start < time[-1]:
        raise ValueError(f"the checks start at {nanoseconds(start)}, outside the waveform")
    lsb = (vrefh - vrefl) / 32
    zero = 2 * vrefl
    clock_edges = [moment for moment, direction in crossings(time, waveform["clk"], half) if direction > 0]
    output_edges = {output: crossings(time, waveform[output], half) for output in OUTPUTS}
    intervals = active_intervals(waveform, half, start)

    results = [Check("schedule", len(intervals) == len(wakes),
                     f"{len(intervals)} intervals with EN and RST_N high, where the schedule has {len(wakes)}")]

    # Check the power-down before each wake, then the wake
    name, low, settle_from = "power_up", start, start
    for wake, interval in zip(wakes, intervals):
        results += check_power_down(name, waveform, output_edges, half, low, interval[0], settle_from)
        results += check_wake(wake, waveform, output_edges, clock_edges, interval, lsb, zero)
        if interval[1] is None:
            return results
        name, low, settle_from = f"after_{wake.name}", interval[1] + WINDOW, interval[1] + CLAMP_SETTLE

    # Check the power-down after the last wake
    results += check_power_down(name, waveform, output_edges, half, low, time[-1], settle_from)
    return results
