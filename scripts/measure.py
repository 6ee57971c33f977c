"""Figures of the firth-ladder benches, from the data that the decks write."""

import pathlib
import re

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


def read_figures(path):
    """Figures printed as 'name = number', one a line, from a file; other lines are passed over."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    return read_figures_text(text, path)


def read_figures_text(text, source="output"):
    figures = parse_figures(text, source)
    if not figures:
        raise MeasureError(f"{source}: no figures")
    return figures


def parse_figures(text, source="output"):
    """Figures of a text that may hold none, such as a tool's log; a figure that is not a number fails."""
    figures = {}
    for line in text.splitlines():
        if match := re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{source}: '{line}' is not a number") from None
    return figures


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

def settle_time(time, volts, edge, tolerance, swing, end=None):
    """Time from edge to the last exit of the wave from the band of +-tolerance around its final value.

    The final value is the wave at end (default: its last sample). The wave must move by at least swing (V) from the
    edge to the end, so that a step that never came is not read as one that settled at once.
    """
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    end = time[-1] if end is None else end
    if not time[0] <= edge < end <= time[-1]:
        raise MeasureError(f"the window {edge:g} to {end:g} s lies outside the wave, {time[0]:g} to {time[-1]:g} s")
    if not swing > 0:
        raise MeasureError(f"a swing of {swing:g} V gives no step to settle")
    moved = abs(np.interp(end, time, volts) - np.interp(edge, time, volts))
    if moved < swing:
        raise MeasureError(f"the wave moves {moved:.4g} V from {edge:g} s, less than the {swing:.4g} V of its step")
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


def overshoot(time, volts, edge, end):
    """Largest excursion of a step past its final value (the wave at end), in the direction of the step; 0 where
    the wave never passes it."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if not time[0] <= edge < end <= time[-1]:
        raise MeasureError(f"the window {edge:g} to {end:g} s lies outside the wave, {time[0]:g} to {time[-1]:g} s")
    initial, final = np.interp(edge, time, volts), np.interp(end, time, volts)
    inside = (time >= edge) & (time <= end)
    past = (volts[inside] - final) * np.sign(final - initial)
    return float(max(np.max(past), 0.0))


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


# MODEL

def endpoint_inl(volts):
    """INL of a transfer over consecutive codes, in the LSB of the line through its two ends."""
    volts = np.asarray(volts, float)
    if len(volts) < 3 or not np.all(np.isfinite(volts)):
        raise MeasureError(f"a transfer of {len(volts)} levels, or with a value that is not a number")
    lsb = (volts[-1] - volts[0]) / (len(volts) - 1)
    if lsb <= 0:
        raise MeasureError("the transfer falls from its first code to its last")
    return (volts - volts[0]) / lsb - np.arange(len(volts))


def transfer_figures(volts):
    """Largest |INL| of each range in its own endpoint LSB, and the smallest step of either range in that LSB.

    volts: the 1024 levels of the high range, then the 1024 of the low range."""
    volts = np.asarray(volts, float)
    if volts.shape != (2 * CODES,):
        raise MeasureError(f"{volts.size} levels, where both ranges need {2 * CODES}")
    figures = {}
    steps = []
    for name, levels in (("high", volts[:CODES]), ("low", volts[CODES:])):
        inl = endpoint_inl(levels)
        figures[f"inl_{name}_lsb"] = float(np.max(np.abs(inl)))
        figures[f"inl_{name}_code"] = int(np.argmax(np.abs(inl)))
        steps.append(np.diff(inl) + 1)
    figures["step_min_lsb"] = float(min(step.min() for step in steps))
    return figures


def match_lsb(model_high, codes, levels):
    """Largest difference of endpoint-fit INL between the model's high range and transistor levels at the codes of
    the 21 major transitions. The transistor levels must include codes 0 and 1023, which set their own line."""
    for name, values in (("model", model_high), ("transistor", levels), ("code", codes)):
        if not np.all(np.isfinite(np.asarray(values, float))):
            raise MeasureError(f"a {name} value is not finite")
    model_inl = endpoint_inl(model_high)
    measured = dict(zip((int(code) for code in codes), np.asarray(levels, float)))
    wanted = sorted({code for pair in TRANSITIONS for code in pair} | {0, CODES - 1})
    if missing := [code for code in wanted if code not in measured]:
        raise MeasureError(f"no transistor level at codes {missing}")
    lsb = (measured[CODES - 1] - measured[0]) / (CODES - 1)
    if lsb <= 0:
        raise MeasureError("the transistor levels fall from code 0 to code 1023")
    differences = [abs((measured[code] - measured[0]) / lsb - code - model_inl[code])
                   for pair in TRANSITIONS for code in pair]
    return float(max(differences))


def sfdr_db(time, volts, start, periods, frequency, band, points_per_period=4000):
    """Spurious-free dynamic range of a wave over whole periods from start: the fundamental against the largest
    other component from the first bin up to band (Hz), without a window."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    stop = start + periods / frequency
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the wave")
    count = periods * points_per_period
    grid = start + np.arange(count) / (frequency * points_per_period)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, volts)))
    top = int(band / frequency * periods)
    if top < 2 * periods or top >= len(spectrum):
        raise MeasureError(f"a band of {band:g} Hz holds no harmonic at {points_per_period} points a period")
    others = np.delete(spectrum[1:top + 1], periods - 1)
    return float(20 * np.log10(spectrum[periods] / np.max(others)))


def _fraction_crossings(time, volts, edge, stop, fractions):
    """First time after edge at which a step reaches each fraction of its swing, the swing measured at edge and stop."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if not time[0] <= edge < stop <= time[-1]:
        raise MeasureError(f"the step {edge:g} to {stop:g} s lies outside the wave")
    initial, final = np.interp(edge, time, volts), np.interp(stop, time, volts)
    if initial == final:
        raise MeasureError(f"the wave does not move between {edge:g} and {stop:g} s")
    inside = (time >= edge) & (time <= stop)
    fraction, t = (volts[inside] - initial) / (final - initial), time[inside]
    crossings = []
    for level in fractions:
        above = np.nonzero(fraction >= level)[0]
        if len(above) == 0 or above[0] == 0:
            raise MeasureError(f"the step never crosses {level:.0%} of its swing")
        index = above[0]
        crossings.append(t[index - 1] + (t[index] - t[index - 1]) * (level - fraction[index - 1])
                         / (fraction[index] - fraction[index - 1]))
    return crossings, final - initial


def pole_tau(time, volts, edge, stop):
    """Time constant of a small step from edge, by its 10 % to 90 % rise time over ln 9."""
    (early, late), _ = _fraction_crossings(time, volts, edge, stop, (0.1, 0.9))
    return (late - early) / np.log(9)


def slew_rate(time, volts, edge, stop):
    """Mean slope (V/s, positive both ways) of a large step between 20 % and 80 % of its swing."""
    (early, late), swing = _fraction_crossings(time, volts, edge, stop, (0.2, 0.8))
    return 0.6 * abs(swing) / (late - early)
