"""Figures of the firth-ladder benches, from the data that the decks write."""

import numpy as np

CODES = 1024
SEGMENT = 64

# Both codes of the 15 unary transitions and of the six binary carries
TRANSITIONS = [(SEGMENT * k - 1, SEGMENT * k) for k in range(1, 16)] + [(2**j - 1, 2**j) for j in range(6)]


class MeasureError(ValueError):
    pass


def ideal(code, low, vrefp, vrefn):
    """Ideal output of the gain-2 buffer: the low range has half the span and half the step."""
    span = 2.0 * (vrefp - vrefn) * (0.5 if low else 1.0)
    return 2.0 * vrefn + span * code / CODES


def lsb_high(vrefp, vrefn):
    return 2.0 * (vrefp - vrefn) / CODES


def read_wave(path, signals):
    """Time and signals from 'wrdata' with wr_singlescale: one time column, then one column a signal."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != signals + 1 or data.shape[0] < 2:
        raise MeasureError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, for {signals} signals")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards or a value is not a number")
    return data[:, 0], data[:, 1:].T


# STATIC

def static_figures(codes, ranges, volts, vrefp, vrefn):
    """Largest |DNL| at the 21 transitions of the high range in its endpoint LSB, the span ratio, the offset at code 0
    against 2 vrefn (mV) and the gain error of the high range's span against the ideal one (%)."""
    levels = {}
    for code, low, volt in zip(codes, ranges, volts):
        key = (int(round(code)), int(round(low)))
        if key in levels and levels[key] != volt:
            raise MeasureError(f"code {key[0]} in range {key[1]} was measured twice, with different results")
        levels[key] = volt
    wanted = {(code, 0) for pair in TRANSITIONS for code in pair} | {(0, 1), (CODES - 1, 1), (CODES - 1, 0)}
    if missing := sorted(wanted - levels.keys()):
        raise MeasureError(f"no level for code and range {missing}")
    span_high = levels[(CODES - 1, 0)] - levels[(0, 0)]
    if span_high <= 0:
        raise MeasureError(f"the high range falls from code 0 to code {CODES - 1}")
    lsb = span_high / (CODES - 1)
    dnl = {pair: (levels[(pair[1], 0)] - levels[(pair[0], 0)]) / lsb - 1 for pair in TRANSITIONS}
    worst = max(dnl, key=lambda pair: abs(dnl[pair]))
    span_low = levels[(CODES - 1, 1)] - levels[(0, 1)]
    ideal_span = ideal(CODES - 1, 0, vrefp, vrefn) - ideal(0, 0, vrefp, vrefn)
    return {"dnl_lsb": abs(dnl[worst]), "dnl_worst_code": worst[1], "span_ratio": span_low / span_high,
            "offset_mv": (levels[(0, 0)] - ideal(0, 0, vrefp, vrefn)) * 1e3,
            "gain_error_pct": (span_high / ideal_span - 1) * 100}


def held_levels(time, volts, steps, before):
    """Rows of (code, low, level) for steps of (start, stop, code, low): the wave at the given time before each stop."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    rows = []
    for start, stop, code, low in steps:
        if not time[0] <= start < stop - before <= time[-1]:
            raise MeasureError(f"the step at {start:g} s reaches past the wave")
        rows.append((code, low, np.interp(stop - before, time, volts)))
    return np.array(rows)


# SETTLING

def settle_time(time, volts, edge, tolerance, end=None):
    """Time from edge to the last exit of the wave from the band of +-tolerance around its final value.

    The final value is the wave at end (default: its last sample). A wave that never leaves the band settles at once.
    """
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    end = time[-1] if end is None else end
    if not time[0] <= edge < end <= time[-1]:
        raise MeasureError(f"the window {edge:g} to {end:g} s lies outside the wave, {time[0]:g} to {time[-1]:g} s")
    final = np.interp(end, time, volts)
    inside = (time >= edge) & (time <= end)
    t, error = time[inside], np.abs(volts[inside] - final) - tolerance
    out = np.nonzero(error > 0)[0]
    if len(out) == 0:
        return 0.0
    last = out[-1]
    if last + 1 >= len(t):
        raise MeasureError("the wave is outside the band at the end of its window")
    # Crossing back into the band, between the last sample outside and the next one
    exit_time = t[last] + (t[last + 1] - t[last]) * error[last] / (error[last] - error[last + 1])
    return exit_time - edge


# WHOLE CIRCUIT

def excursion_above(time, volts, stop, level):
    """Highest point of the wave up to stop, above the given level (negative where it stays below)."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    before = time <= stop
    if np.count_nonzero(before) < 2:
        raise MeasureError(f"fewer than two samples before {stop:g} s")
    return float(np.max(volts[before]) - level)


def settled_level(time, volts, start, stop):
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    return float(np.mean(volts[inside]))


def function_figures(time, volts, steps, vrefp, vrefn, window):
    """Largest |output - ideal| at the end of each step, and largest excursion past the levels around each range change.

    steps: (start time, end time, code, low) of each held code, in order; window: the settled time before each end.
    Both figures are in high-range LSB.
    """
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if len(steps) < 2:
        raise MeasureError("fewer than two steps")
    lsb = lsb_high(vrefp, vrefn)
    levels, errors, glitches = [], [], []
    for start, stop, code, low in steps:
        if not time[0] <= start < stop - window <= time[-1] or stop > time[-1] + 1e-9:
            raise MeasureError(f"the step at {start:g} s reaches past the wave")
        level = settled_level(time, volts, stop - window, stop)
        levels.append(level)
        errors.append(abs(level - ideal(code, low, vrefp, vrefn)) / lsb)
    for index in range(1, len(steps)):
        start, stop, _, low = steps[index]
        if low == steps[index - 1][3]:
            continue
        before, after = levels[index - 1], levels[index]
        inside = (time >= start) & (time < stop)
        above = np.max(volts[inside]) - max(before, after)
        below = min(before, after) - np.min(volts[inside])
        glitches.append(max(above, below, 0.0) / lsb)
    if not glitches:
        raise MeasureError("the walk has no range change")
    worst = int(np.argmax(errors))
    return {"error_lsb": max(errors), "error_worst_code": steps[worst][2], "error_worst_low": steps[worst][3],
            "glitch_lsb": max(glitches), "levels": levels}
