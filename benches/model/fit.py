"""Model fit and comparison for the divtap model bench."""
import math
import re

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(ValueError):
    """A simulator output that is missing, garbled or out of range."""


def tagged_rows(text, tag, fields, count=None):
    """Rows of numbers printed after tag, fields numbers a row.

    A line that begins with the tag and does not hold exactly that many numbers is refused,
    as is a row count other than count.
    """
    rows = []
    pattern = re.compile(rf"^{tag}((?:\s+{NUMBER}){{{fields}}})\s*$")
    for line in text.splitlines():
        if line.split()[:1] != [tag]:
            continue
        match = pattern.match(line.strip())
        if not match:
            raise SimulationError(f"garbled '{tag}' line: {line.strip()!r}")
        rows.append([float(value) for value in match[1].split()])
    if not rows:
        raise SimulationError(f"no '{tag}' line in the simulator output")
    if count is not None and len(rows) != count:
        raise SimulationError(f"{len(rows)} '{tag}' lines where {count} were expected")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"a '{tag}' line holds a value that is not finite")
    return values


def figure(text, name):
    """The one value printed as 'name = number'."""
    values = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise SimulationError(f"{len(values)} lines '{name} = number' where one was expected")
    return float(values[0])


def indexed_vector(text, length):
    """An ngspice 'print' table of one vector, indexed 0 to length - 1."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].isdigit():
            try:
                value = float(fields[1])
            except ValueError:
                raise SimulationError(f"garbled table line: {line.strip()!r}") from None
            if int(fields[0]) in values:
                raise SimulationError(f"index {fields[0]} appears twice")
            values[int(fields[0])] = value
    if sorted(values) != list(range(length)):
        raise SimulationError(f"the table holds {len(values)} of indices 0 to {length - 1}")
    vector = np.array([values[index] for index in range(length)])
    if not np.all(np.isfinite(vector)):
        raise SimulationError("the table holds a value that is not finite")
    return vector


def read_waveform(path, columns):
    """Time and the given number of signals from an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: unreadable waveform ({error})") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise SimulationError(f"{path}: expected at least 10 rows of {columns} time and value pairs")
    time = data[:, 0]
    if not np.all(np.diff(time) > 0):
        raise SimulationError(f"{path}: time does not increase")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a value is not finite")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


# Static transfer

def tap_inl(sel, high, low):
    """Each tap's error against the straight line between the reference pins, in taps (LSB at OUT)."""
    sel, high, low = (np.asarray(values, dtype=float) for values in (sel, high, low))
    codes = np.arange(len(sel))
    step = (high - low) / len(sel)
    if np.any(step <= 0):
        raise SimulationError("VREFH is not above VREFL")
    return (sel - low) / step - codes


def check_taps(inl):
    """Refuse taps that do not step by about one LSB each, which means a stale or failed operating point."""
    steps = np.diff(inl) + 1
    if np.any(steps < 0.25) or np.any(steps > 1.75):
        worst = int(np.argmax(np.abs(steps - 1)))
        raise SimulationError(f"tap {worst + 1} steps by {steps[worst]:.3f} LSB from the tap below")


def line(x, y):
    """Least-squares slope and intercept of y against x, and the worst residual."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 3 or np.ptp(x) <= 0:
        raise SimulationError("a line needs at least three distinct levels")
    slope, intercept = np.polyfit(x, y, 1)
    residual = np.max(np.abs(y - (slope * x + intercept)))
    return slope, intercept, residual


def buffer_line(sel, out):
    """Gain error and input offset of OUT = 2 (1 + gain_error) (SEL + vos)."""
    slope, intercept, residual = line(sel, out)
    return slope / 2 - 1, intercept / slope, residual


def square_law(vsg, current):
    """Threshold and factor of I = k (VSG - vt)^2, fitted as a line through the square root of I."""
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0):
        raise SimulationError("a bias pin current is not positive")
    slope, intercept, _ = line(vsg, np.sqrt(current))
    if slope <= 0:
        raise SimulationError("the bias pin current does not rise with its voltage")
    return -intercept / slope, slope ** 2


# Step response

def settling_time(time, value, step_time, band, window=3e-6, quiet=1e-6):
    """Time from the step until OUT stays within band of its value window after the step."""
    end = step_time + window
    if time[0] > step_time or time[-1] < end:
        raise SimulationError("the waveform does not cover the step and its window")
    final = np.interp(end, time, value)
    inside = (time > step_time) & (time <= end)
    times, deviation = time[inside], np.abs(value[inside] - final)
    outside = np.nonzero(deviation > band)[0]
    if outside.size == 0:
        raise SimulationError("OUT does not leave the band, so there is no step")
    last = outside[-1]
    if last + 1 >= times.size:
        raise SimulationError("OUT is outside the band at the end of the window")

    # Interpolate the exit between the last sample outside the band and the next
    share = (deviation[last] - band) / (deviation[last] - deviation[last + 1])
    exit_time = times[last] + share * (times[last + 1] - times[last])
    if exit_time > end - quiet:
        raise SimulationError("OUT is not within the band over the last microsecond of the window")
    return exit_time - step_time


def edge_slope(time, value, step_time, window=3e-6):
    """Mean slope of OUT from 20 to 80% of its step, signed."""
    start = np.interp(step_time, time, value)
    final = np.interp(step_time + window, time, value)
    inside = (time >= step_time) & (time <= step_time + window)
    times, values = time[inside], value[inside]
    share = (values - start) / (final - start)
    crossings = []
    for level in (0.2, 0.8):
        above = np.nonzero(share >= level)[0]
        if above.size == 0 or above[0] == 0:
            raise SimulationError(f"OUT does not cross {level:.0%} of its step")
        index = above[0]
        crossings.append(np.interp(level, share[index - 1:index + 1], times[index - 1:index + 1]))
    return 0.6 * (final - start) / (crossings[1] - crossings[0])


def model_settling(step, slew, tau, band):
    """Settling time of the model's first-order response with a slew limit, from rest."""
    step, slew = abs(step), abs(slew)
    if step <= band:
        return 0.0
    if step <= slew * tau:
        return tau * math.log(step / band)
    if slew * tau <= band:
        return (step - band) / slew
    return (step - slew * tau) / slew + tau * math.log(slew * tau / band)


def fit_tau(step, slew, settle, band):
    """The tau at which the model's settling time of one edge equals the circuit's.

    The model's settling time grows with tau, so the answer is found by bisection.
    """
    low, high = 1e-12, 1e-5
    if not model_settling(step, slew, low, band) < settle < model_settling(step, slew, high, band):
        raise SimulationError(f"no tau gives a settling time of {settle * 1e9:.1f} ns")
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if model_settling(step, slew, middle, band) < settle else (low, middle)
    return math.sqrt(low * high)


# Model card

def card_text(parameters, name):
    """A .model line of the divtap model with parameters, four to a continuation line."""
    lines = [f".model {name} divtap"]
    items = list(parameters.items())
    for start in range(0, len(items), 4):
        lines.append("+ " + " ".join(f"{key}={value:.6g}" for key, value in items[start:start + 4]))
    return "\n".join(lines) + "\n"


# Comparison

def worst_difference(transistors, model):
    """Worst code of |transistors - model|, and that code."""
    transistors, model = np.asarray(transistors, dtype=float), np.asarray(model, dtype=float)
    if transistors.shape != model.shape or transistors.size == 0:
        raise SimulationError("the two transfers do not cover the same codes")
    return worst_magnitude(transistors - model)


def check_printed_worst(errors, printed):
    """Refuse a table whose worst magnitude is not the printed one, to the six digits that ngspice echoes."""
    worst = float(np.max(np.abs(errors)))
    if abs(worst - printed) > 1e-5 * max(1.0, abs(printed)):
        raise SimulationError(f"the table's worst code is {worst:.6g}, the printed one {printed:.6g}")


def worst_magnitude(errors):
    """Worst code of |error|, and that code."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise SimulationError("no codes")
    code = int(np.argmax(np.abs(errors)))
    return float(abs(errors[code])), code
