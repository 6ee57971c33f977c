import math
import pathlib
import re
import subprocess

import numpy as np
import pytest

from scripts import blocks, measure, model_bench, stimulus, sweep_bench, sweep_report

ROOT = pathlib.Path(__file__).resolve().parent.parent
VP, VN = 0.65, 0.15


# ARRAY FIT

def known_array(seed=3):
    """Conductances of an array with mismatch, unequal switches to the two references, and leakage."""
    generator = np.random.default_rng(seed)
    values = {}
    for half in stimulus.HALVES:
        nominal = 6.25e-6 if half.startswith("seg_") else 3.125e-6
        spread = nominal * (1 + 0.002 * generator.standard_normal())
        values[f"gp_{half}"] = spread * 1.0008
        values[f"gn_{half}"] = spread
    for name in blocks.SERIES:
        values[name] = 12.5e-6 * (1 + 0.002 * generator.standard_normal())
    values["g_term"] = 6.25e-6 * (1 + 0.002 * generator.standard_normal())
    values["leak_p"], values["leak_n"] = 40e-12, 15e-12
    return values


def solve_array(values, levels, vp=VP, vn=VN):
    """Node voltages and reference currents of the conductance network for one select pattern."""
    nodes = blocks.NODES
    index = {node: position for position, node in enumerate(nodes)}
    matrix, right = np.zeros((len(nodes), len(nodes))), np.zeros(len(nodes))
    for half in stimulus.HALVES:
        node = index[blocks.target(half)]
        conductance, source = (values[f"gp_{half}"], vp) if levels[half] else (values[f"gn_{half}"], vn)
        matrix[node, node] += conductance
        right[node] += conductance * source
    matrix[0, 0] += values["g_term"]
    right[0] += values["g_term"] * vn
    for position, name in enumerate(blocks.SERIES):
        conductance = values[name]
        for a, b in ((position, position + 1), (position + 1, position)):
            matrix[a, a] += conductance
            matrix[a, b] -= conductance
    volts = dict(zip(nodes, np.linalg.solve(matrix, right)))
    volts.update(vrefp=vp, vrefn=vn)
    off_p = sum(blocks.fingers(half) for half in stimulus.HALVES if not levels[half]) + blocks.TERM_FINGERS
    off_n = sum(blocks.fingers(half) for half in stimulus.HALVES if levels[half])
    leak = values["leak_p"] * off_p + values["leak_n"] * off_n
    into_p = sum(values[f"gp_{half}"] * (vp - volts[blocks.target(half)]) for half in stimulus.HALVES if levels[half])
    into_n = sum(values[f"gn_{half}"] * (vn - volts[blocks.target(half)]) for half in stimulus.HALVES if not levels[half])
    into_n += values["g_term"] * (vn - volts["lad0"])
    return volts, {"vrefp": into_p + leak, "vrefn": into_n - leak}


def array_patterns(values):
    holds = [hold for hold in stimulus.core_holds() if hold.tag == "array"]
    return [(dict(hold.levels), *solve_array(values, dict(hold.levels))) for hold in holds]


def test_array_fit_returns_the_known_conductances():
    values = known_array()
    fitted = blocks.fit_array(array_patterns(values))
    for name in blocks.UNKNOWNS:
        tolerance = 1e-6 * abs(values[name]) if name.startswith("g") else 1e-13
        assert fitted[name] == pytest.approx(values[name], abs=tolerance), name


def test_array_fit_tells_the_two_references_apart():
    values = known_array()
    fitted = blocks.fit_array(array_patterns(values))
    ratio = fitted["gp_seg_a7"] / fitted["gn_seg_a7"]
    assert ratio == pytest.approx(1.0008, abs=1e-7)


def test_array_fit_refuses_a_pattern_with_wrong_selects():
    patterns = array_patterns(known_array())
    levels, volts, currents = patterns[5]
    patterns[5] = ({**levels, "seg_a3": 1 - levels["seg_a3"]}, volts, currents)
    with pytest.raises(measure.MeasureError, match="residual"):
        blocks.fit_array(patterns)


def test_array_fit_refuses_too_few_patterns():
    with pytest.raises(measure.MeasureError, match="unknowns"):
        blocks.fit_array(array_patterns(known_array())[:3])
    with pytest.raises(measure.MeasureError):
        blocks.fit_array([])


def test_array_fit_refuses_a_value_that_is_not_a_number():
    patterns = array_patterns(known_array())
    levels, volts, currents = patterns[2]
    patterns[2] = (levels, {**volts, "lad3": float("nan")}, currents)
    with pytest.raises(measure.MeasureError, match="not a number"):
        blocks.fit_array(patterns)


LSB = measure.lsb_high(VP, VN)


def test_buffer_fit_returns_offset_gain_and_cubic():
    inputs = np.linspace(0.15, 0.65, 9)
    outputs = 0.0012 + 1.998 * inputs - 0.004 * (inputs - 0.4) ** 3
    fitted, residual = blocks.fit_buffer(inputs, outputs, 0.4, LSB)
    assert fitted["offset"] == pytest.approx(0.0012, abs=1e-9)
    assert fitted["gain"] == pytest.approx(1.998, abs=1e-9)
    assert fitted["cubic"] == pytest.approx(-0.004, abs=1e-7)
    assert residual < 1e-6
    with pytest.raises(measure.MeasureError):
        blocks.fit_buffer(inputs[:4], outputs[:4], 0.4, LSB)


def test_buffer_fit_refuses_a_clipped_transfer():
    inputs = np.linspace(0.15, 0.65, 44)
    with pytest.raises(measure.MeasureError, match="cubic fit"):
        blocks.fit_buffer(inputs, np.minimum(2 * inputs, 1.0), 0.4, LSB)


def test_buffer_fit_passes_a_residual_within_its_gate():
    inputs = np.linspace(0.15, 0.65, 44)
    ripple = 0.01 * LSB * np.where(np.arange(44) % 2, 1, -1)
    _, residual = blocks.fit_buffer(inputs, 2 * inputs + ripple, 0.4, LSB)
    assert residual == pytest.approx(0.01, abs=0.002)


def test_buffer_fit_refuses_a_ripple_past_its_gate():
    """0.03 LSB of ripple on the walk is past the 0.02 LSB gate; a gate loosened tenfold would pass it."""
    inputs = np.linspace(0.15, 0.65, 44)
    ripple = 0.03 * LSB * np.where(np.arange(44) % 2, 1, -1)
    assert blocks.BUFFER_RESIDUAL == 0.02
    with pytest.raises(measure.MeasureError, match="cubic fit"):
        blocks.fit_buffer(inputs, 2 * inputs + ripple, 0.4, LSB)


def test_buffer_fit_refuses_a_value_that_is_not_a_number():
    inputs = np.linspace(0.15, 0.65, 9)
    outputs = 2 * inputs
    outputs[4] = float("nan")
    with pytest.raises(measure.MeasureError, match="not a number"):
        blocks.fit_buffer(inputs, outputs, 0.4, LSB)


# BUFFER DYNAMICS

def closed_form_step(time, start, target, tau, slew, delay=0.0):
    """The model's held node from start towards target, released at delay."""
    scale = slew * tau
    distance = target - start
    moved = np.maximum(np.asarray(time, float) - delay, 0.0)
    return target - np.sign(distance) * scale * np.arcsinh(np.sinh(abs(distance) / scale) * np.exp(-moved / tau))


def test_model_step_time_matches_the_closed_form():
    time = np.linspace(0, 3e-6, 300001)
    volts = closed_form_step(time, 0.3, 1.3, 110e-9, 2.5e6)
    crossing = time[np.argmax(volts >= 1.3 - 0.5e-3)]
    assert blocks.model_step_time(1.0, 0.5e-3, 110e-9, 2.5e6) == pytest.approx(crossing, abs=2e-11)


@pytest.mark.parametrize("tau, slew", [(110e-9, 2.5e6), (90e-9, 3.1e6)])
def test_dynamics_fit_returns_the_card_that_made_the_steps(tau, slew):
    time = np.linspace(0, 3e-6, 300001)
    pole = measure.pole_tau(time, closed_form_step(time, 0.8, 0.83125, tau, slew), 0.0, 2.99e-6)
    slope = np.mean([measure.slew_rate(time, closed_form_step(time, start, stop, tau, slew), 0.0, 2.99e-6)
                     for start, stop in ((0.3, 1.299), (1.299, 0.3))])
    fitted = blocks.fit_dynamics(pole, 0.03125, slope, 0.999)
    assert fitted["tau"] == pytest.approx(tau, rel=1e-4)
    assert fitted["slew_rate"] == pytest.approx(slew, rel=1e-4)
    # The knee of the tanh limiter slows the mean slope well below the card's rate
    assert slope < 0.95 * slew


def test_dynamics_fit_refuses_a_slope_that_the_pole_alone_cannot_reach():
    with pytest.raises(measure.MeasureError):
        blocks.fit_dynamics(110e-9, 0.031, 5e6, 1.0)
    with pytest.raises(measure.MeasureError):
        blocks.fit_dynamics(110e-9, 0.0, 2.5e6, 1.0)


def test_wake_fit_takes_off_the_model_own_slew():
    own = blocks.model_step_time(1.3, 0.5 * LSB, 110e-9, 2.5e6)
    assert blocks.fit_wake(own + 2e-6, 1.3, 0.5 * LSB, 110e-9, 2.5e6) == pytest.approx(2e-6, abs=1e-12)
    # An output that was not off, or that wakes at once, gives no delay
    assert blocks.fit_wake(0.5 * own, 1.3, 0.5 * LSB, 110e-9, 2.5e6) == 0.0
    with pytest.raises(measure.MeasureError):
        blocks.fit_wake(float("nan"), 1.3, 0.5 * LSB, 110e-9, 2.5e6)


# TRANSFER FIGURES

def line(count=measure.CODES, low=0.3, high=1.3):
    return np.linspace(low, high, count)


def test_endpoint_inl_of_a_bump():
    volts = line()
    lsb = (volts[-1] - volts[0]) / (measure.CODES - 1)
    volts[300] += 0.4 * lsb
    inl = measure.endpoint_inl(volts)
    assert inl[300] == pytest.approx(0.4, abs=1e-9)
    assert abs(inl[301]) < 1e-9


def test_endpoint_inl_ignores_gain_and_offset():
    assert np.max(np.abs(measure.endpoint_inl(0.01 + 1.7 * line()))) < 1e-9


def test_endpoint_inl_refuses_a_falling_or_garbled_transfer():
    with pytest.raises(measure.MeasureError):
        measure.endpoint_inl(line()[::-1])
    with pytest.raises(measure.MeasureError):
        measure.endpoint_inl([0.3, float("nan"), 1.3])


@pytest.mark.parametrize("high_bump, low_bump", [(0.4, -0.6), (-0.6, 0.4)])
def test_transfer_figures_keep_each_range_apart(high_bump, low_bump):
    high, low = line(), line(high=0.8)
    high[200] += high_bump * (high[1] - high[0])
    low[700] += low_bump * (low[1] - low[0])
    figures = measure.transfer_figures(np.concatenate([high, low]))
    assert figures["inl_high_lsb"] == pytest.approx(abs(high_bump), abs=1e-6)
    assert figures["inl_high_code"] == 200
    assert figures["inl_low_lsb"] == pytest.approx(abs(low_bump), abs=1e-6)
    assert figures["inl_low_code"] == 700


def test_smallest_step_finds_a_fall():
    high, low = line(), line(high=0.8)
    lsb = (low[-1] - low[0]) / (measure.CODES - 1)
    low[513:] -= 1.2 * lsb
    low[-1] += 1.2 * lsb
    figures = measure.transfer_figures(np.concatenate([high, low]))
    assert figures["step_min_lsb"] < 0
    assert figures["step_min_lsb"] == pytest.approx(-0.2, abs=0.01)


def test_transfer_figures_refuse_a_short_sweep():
    with pytest.raises(measure.MeasureError):
        measure.transfer_figures(line())


def test_node_equation_bends_by_the_switch_difference():
    """A switch that conducts 0.08 % better to vrefp than to vrefn bows the transfer by about delta x (1 - x) 1024."""
    delta = 0.0008
    sums = []
    for code in range(measure.CODES):
        values = {}
        for half, level in stimulus.selects(code, stimulus.HIGH).items():
            nominal = 6.25e-6 if half.startswith("seg_") else 3.125e-6
            values[half] = (nominal * (1 + delta), VP) if level else (nominal, VN)
        sums.append(node_voltage(values))
    inl = measure.endpoint_inl(np.array(sums))
    assert inl[512] == pytest.approx(delta * 0.25 * measure.CODES, rel=0.05)
    assert inl[512] > 0


def node_voltage(halves):
    values = {f"gp_{half}": conductance for half, (conductance, _) in halves.items()}
    values.update({f"gn_{half}": conductance for half, (conductance, _) in halves.items()})
    values.update({name: 12.5e-6 for name in blocks.SERIES}, g_term=6.25e-6, leak_p=0.0, leak_n=0.0)
    levels = {half: int(source == VP) for half, (_, source) in halves.items()}
    volts, _ = solve_array(values, levels)
    return volts["sum"]


# MODEL AGAINST TRANSISTORS

def walk_levels(volts, codes):
    return np.array(codes), np.array([volts[code] for code in codes])


def walk_codes():
    return sorted({code for pair in measure.TRANSITIONS for code in pair} | {measure.CODES - 1})


def bumped(volts, bumps):
    """A transfer with bumps of INL, each (code, LSB) in the transfer's own endpoint LSB."""
    volts = np.array(volts, float)
    lsb = (volts[-1] - volts[0]) / (measure.CODES - 1)
    for code, size in bumps:
        volts[code] += size * lsb
    return volts


@pytest.mark.parametrize("first, second", [(512, 64), (64, 512)])
def test_match_takes_the_larger_difference_in_either_order(first, second):
    model = line()
    transistors = bumped(0.002 + 1.001 * line(), [(first, 0.12), (second, -0.05)])
    assert measure.match_lsb(model, *walk_levels(transistors, walk_codes())) == pytest.approx(0.12, abs=1e-6)


@pytest.mark.parametrize("first, second", [(16, 32), (32, 16)])
def test_match_compares_the_binary_carries(first, second):
    """Bumps at codes 16 and 32, the carries of the ladder's bits 4 and 5, which a match over the 15 unary
    transitions alone would miss."""
    model = line()
    transistors = bumped(0.002 + 1.001 * line(), [(first, 0.11), (second, -0.06)])
    assert measure.match_lsb(model, *walk_levels(transistors, walk_codes())) == pytest.approx(0.11, abs=1e-6)


# Both sides carry the same bump at 448, so it cancels only where the model's INL enters with its sign. Each side
# also carries a bump of its own at a second code.
MODEL_BUMPS = [(448, 0.3), (767, -0.08)]
CORE_BUMPS = [(448, 0.3), (64, 0.05)]


def test_match_cancels_a_bump_that_model_and_transistors_share():
    model = bumped(line(), MODEL_BUMPS)
    transistors = bumped(0.002 + 1.001 * line(), CORE_BUMPS)
    assert measure.match_lsb(model, *walk_levels(transistors, walk_codes())) == pytest.approx(0.08, abs=1e-6)


@pytest.mark.parametrize("sign, expected", [(0.0, 0.3), (-1.0, 0.6)])
def test_match_sees_the_model_term_dropped_or_flipped(sign, expected):
    """The figure that a match with the model's INL dropped (sign 0) or flipped (sign -1) would give."""
    model = bumped(line(), MODEL_BUMPS)
    transistors = bumped(0.002 + 1.001 * line(), CORE_BUMPS)
    codes, levels = walk_levels(transistors, walk_codes())
    lsb = (levels[-1] - levels[0]) / (measure.CODES - 1)
    wrong = max(abs((level - levels[0]) / lsb - code - sign * measure.endpoint_inl(model)[code])
                for code, level in zip(codes, levels) if code != measure.CODES - 1)
    assert wrong == pytest.approx(expected, abs=1e-6)
    assert measure.match_lsb(model, codes, levels) == pytest.approx(0.08, abs=1e-6)


def test_match_refuses_a_missing_code():
    codes = [code for code in walk_codes() if code != 511]
    with pytest.raises(measure.MeasureError, match="511"):
        measure.match_lsb(line(), *walk_levels(line(), codes))


@pytest.mark.parametrize("side", ["model", "transistor"])
def test_match_refuses_a_value_that_is_not_finite(side):
    model, transistors = line(), 0.002 + 1.001 * line()
    (model if side == "model" else transistors)[192] = float("nan")
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.match_lsb(model, *walk_levels(transistors, walk_codes()))


def walk_rows(volts_high, volts_low):
    return np.array([(code, low, (volts_low if low else volts_high)[code]) for code, low in stimulus.core_walk()])


def test_agreement_of_a_known_model():
    high, low = line(), line(high=0.8)
    core = walk_rows(high, low)
    model_high = high.copy()
    model_high[959] += 0.3e-3
    figures = model_bench.agreement(np.concatenate([model_high, low]), core, LSB)
    assert figures["match_lsb"] == pytest.approx(0.3e-3 / (1.0 / 1023), abs=1e-6)
    assert figures["span_ratio_core"] == pytest.approx(0.5, abs=1e-12)
    # In high-range LSB
    assert figures["level_error_lsb"] == pytest.approx(0.3e-3 / LSB, abs=1e-6)
    assert (figures["level_error_code"], figures["level_error_low"]) == (959, stimulus.HIGH)


@pytest.mark.parametrize("end, error", [(measure.CODES - 1, 1e-4), (0, -1e-4)])
def test_agreement_of_a_known_span_ratio(end, error):
    high, low = line(), line(high=0.8)
    model_low = low.copy()
    model_low[end] += 1e-4
    figures = model_bench.agreement(np.concatenate([high, model_low]), walk_rows(high, low), LSB)
    assert figures["span_ratio_model"] == pytest.approx(0.5 + error, abs=1e-12)
    assert figures["span_ratio_error"] == pytest.approx(error, abs=1e-12)


def test_agreement_reads_absolute_levels():
    """A model with the buffer's gain doubled and its offset flipped has the same INL and span ratio, and only the
    level difference shows it."""
    high, low = line(), line(high=0.8)
    core = walk_rows(high, low)
    model = -0.3 + 2 * np.concatenate([high, low])
    figures = model_bench.agreement(model, core, LSB)
    assert figures["match_lsb"] < 1e-6
    assert figures["level_error_lsb"] == pytest.approx((2 * 1.3 - 0.3 - 1.3) / LSB, rel=1e-3)


def test_agreement_refuses_a_short_model_or_a_missing_end():
    high, low = line(), line(high=0.8)
    core = walk_rows(high, low)
    with pytest.raises(measure.MeasureError):
        model_bench.agreement(high, core, LSB)
    with pytest.raises(measure.MeasureError):
        model_bench.agreement(np.concatenate([high, low]), core[core[:, 0] != 0], LSB)


# SPECTRUM

def staircase(harmonics, periods=3, updates=200, frequency=1e3):
    points = np.arange(periods * updates * 50 + 1)
    time = points / (frequency * updates * 50)
    held = (points // 50) / (frequency * updates)
    volts = 0.8 + 0.5 * np.sin(2 * math.pi * frequency * held)
    for order, level_db in harmonics:
        volts += 0.5 * 10 ** (level_db / 20) * np.sin(2 * math.pi * order * frequency * held)
    return time, volts


@pytest.mark.parametrize("harmonics", [((3, -70.0), (5, -80.0)), ((3, -80.0), (5, -70.0))])
def test_sfdr_finds_the_largest_spur(harmonics):
    time, volts = staircase(harmonics)
    sfdr = measure.sfdr_db(time, volts, start=1e-3, periods=2, frequency=1e3, band=100e3)
    assert sfdr == pytest.approx(70.0, abs=0.3)


def test_sfdr_ignores_the_images_of_the_update_rate():
    time, volts = staircase(())
    assert measure.sfdr_db(time, volts, start=1e-3, periods=2, frequency=1e3, band=100e3) > 120


def test_sfdr_window_past_the_wave_fails():
    time, volts = staircase(())
    with pytest.raises(measure.MeasureError):
        measure.sfdr_db(time, volts, start=2e-3, periods=2, frequency=1e3, band=100e3)
    with pytest.raises(measure.MeasureError):
        model_bench.harmonics(time, volts, start=2e-3, periods=2, frequency=1e3, band=100e3)


def test_ideal_codes_of_the_specified_sine():
    sfdr, order = model_bench.ideal_sfdr_db()
    assert sfdr == pytest.approx(72.9, abs=0.05)
    assert order == 21


UPDATE = 5e-6
WINDOW = {"start": 1e-3, "periods": 2, "frequency": 1e3, "band": 100e3}


def ideal_levels(low=stimulus.HIGH):
    return measure.ideal(model_bench.sine_codes(), low, VP, VN)


def held_output(levels, delay, gain=1.0, offset=0.0, cubic=0.0, middle=0.8):
    """The held levels through a static transfer, delayed, at 50 points an update."""
    time = np.arange(3 * 200 * 50 + 1) * UPDATE / 50
    index = np.floor(np.round((time - delay) / UPDATE, 6)).astype(int) % len(levels)
    held = levels[index]
    return time, offset + gain * (held + cubic * (held - middle) ** 3)


def test_added_spur_of_a_known_cubic():
    """A cubic c (v - 0.8)^3 on a sine of amplitude a adds a third harmonic of c a^3 / 4 and moves the fundamental
    by 3 c a^3 / 4. The output is also scaled and delayed by a fraction of an update."""
    levels = ideal_levels()
    amplitude = (measure.CODES - 1) / 2 * LSB
    cubic = 4e-4 / amplitude**2
    time, volts = held_output(levels, delay=13e-6, gain=0.97, offset=0.004, cubic=cubic)
    sfdr, order = model_bench.sfdr_added_db(time, volts, levels, UPDATE, **WINDOW)
    expected = 20 * math.log10((amplitude + 0.75 * cubic * amplitude**3) / (0.25 * cubic * amplitude**3))
    assert order == 3
    assert sfdr == pytest.approx(expected, abs=0.05)
    assert sfdr == pytest.approx(80.0, abs=0.1)


@pytest.mark.parametrize("low", [stimulus.HIGH, stimulus.LOW])
def test_scaled_and_delayed_ideal_codes_add_nothing(low):
    """Only a gain and a delay: every quantization spur of the codes must cancel, although the plain SFDR is 72.9 dB."""
    levels = ideal_levels(low)
    time, volts = held_output(levels, delay=13e-6, gain=0.5, offset=0.2)
    assert measure.sfdr_db(time, volts, **WINDOW) < 73.5
    sfdr, _ = model_bench.sfdr_added_db(time, volts, levels, UPDATE, **WINDOW)
    assert sfdr > 120


def test_added_spur_refuses_too_few_levels_or_no_fundamental():
    levels = ideal_levels()
    time, volts = held_output(levels, delay=0.0)
    with pytest.raises(measure.MeasureError):
        model_bench.sfdr_added_db(time, volts, levels[:400], UPDATE, **WINDOW)
    with pytest.raises(measure.MeasureError):
        model_bench.sfdr_added_db(time, 0.8 + 0 * volts, levels, UPDATE, **WINDOW)


@pytest.mark.parametrize("high, low", [(72.1, 73.4), (73.4, 72.1)])
def test_range_figures_keep_the_worse_range(high, low):
    figures = model_bench.range_figures("sfdr", high, low)
    assert figures == {"sfdr_high_db": high, "sfdr_low_db": low, "sfdr_db": 72.1}


# BUFFER STEPS

@pytest.mark.parametrize("swing", [0.031, -0.031])
def test_pole_of_a_single_pole_step(swing):
    time = np.linspace(0, 3e-6, 30001)
    volts = 0.8 + swing * np.where(time > 1e-6, 1 - np.exp(-(time - 1e-6) / 110e-9), 0.0)
    assert measure.pole_tau(time, volts, 1e-6, 2.9e-6) == pytest.approx(110e-9, rel=0.01)


@pytest.mark.parametrize("swing", [1.0, -1.0])
def test_slew_of_a_ramp(swing):
    time = np.linspace(0, 3e-6, 30001)
    volts = 0.3 + swing * np.clip((time - 1e-6) * 2.5e6, 0, 1)
    assert measure.slew_rate(time, volts, 1e-6, 2.9e-6) == pytest.approx(2.5e6, rel=0.01)


def test_step_that_does_not_move_fails():
    time = np.linspace(0, 3e-6, 301)
    with pytest.raises(measure.MeasureError):
        measure.slew_rate(time, 0.3 + 0 * time, 1e-6, 2.9e-6)


# CORE FIT

BUFFER = {"offset": 1.2e-3, "gain": 1.9985, "cubic": -0.004}
DYNAMICS = {"tau": 105e-9, "slew_rate": 2.8e6}
HOLD_OHMS = 205.0


def probe_rise(hold_ohms, current=model_bench.PROBE_CURRENT):
    """Rise of the pin under the probe, held through hold_ohms beside the bench's load."""
    return current * hold_ohms * model_bench.LOAD_OHMS / (hold_ohms + model_bench.LOAD_OHMS)


def probe_shape(local):
    """The probe's current over the off hold, as a fraction of its full value."""
    start, stop, edge = model_bench.PROBE_START, model_bench.PROBE_STOP, stimulus.SELECT_EDGE
    return np.interp(local, [start, start + edge, stop, stop + edge], [0.0, 1.0, 1.0, 0.0])


def synthetic_core(values, wake_delay, off_level=0.002, hold_ohms=HOLD_OHMS):
    """Every signal of the core run, from the conductance network and a buffer that obeys the model's own
    equations, sampled every 1 ns for the first 1.5 us of each hold and every 50 ns after. The pin follows the
    hold probe through hold_ohms, or not at all where it is None."""
    holds = stimulus.core_holds()
    pieces, previous = [], None
    for hold, (start, stop) in zip(holds, stimulus.hold_times(holds)):
        levels = dict(hold.levels)
        volts, currents = solve_array(values, levels)
        local = np.concatenate([np.arange(0, min(1.5e-6, hold.hold), 1e-9), np.arange(1.5e-6, hold.hold, 50e-9)])
        if hold.on:
            target = (BUFFER["offset"] + BUFFER["gain"] * volts["sum"]
                      + BUFFER["cubic"] * (volts["sum"] - 0.4) ** 3)
            begin = target if previous is None else previous
            delay = wake_delay if hold.tag == "wake" else 0.0
            out = np.where(local < delay, begin,
                           closed_form_step(local, begin, target, DYNAMICS["tau"], DYNAMICS["slew_rate"], delay))
        elif hold.tag == "off" and hold_ohms is not None:
            out = off_level + probe_rise(hold_ohms) * probe_shape(local)
        else:
            out = off_level + 0 * local
        previous = out[-1]
        columns = {"v(out)": out, "v(vrefp)": VP, "v(vrefn)": VN, "i(vpos)": -currents["vrefp"],
                   "i(vneg)": -currents["vrefn"], "v(xdut.sum)": volts["sum"]}
        columns.update({f"v(xdut.xarray.{node})": volts[node] for node in blocks.LADDER})
        pieces.append(np.column_stack([start + local] + [np.broadcast_to(columns[name], local.shape)
                                                         for name in model_bench.CORE_SIGNALS]))
    data = np.vstack(pieces + [pieces[-1][-1:]])
    data[-1, 0] = stimulus.hold_times(holds)[-1][1]
    return data[:, 0], data[:, 1:].T, holds


@pytest.fixture(scope="module")
def core_fit():
    values = known_array()
    time, signals, holds = synthetic_core(values, wake_delay=1.5e-6)
    return values, model_bench.fit_core(time, signals, holds, LSB)


def test_core_fit_returns_the_array_and_the_buffer(core_fit):
    values, (parameters, walk, figures) = core_fit
    for name in blocks.UNKNOWNS[:-2]:
        assert parameters[name] == pytest.approx(values[name], rel=1e-6), name
    assert "leak_p" not in parameters
    inputs = np.linspace(0.15, 0.65, 11)
    fitted = parameters["offset"] + parameters["gain"] * inputs + parameters["cubic"] * (inputs - parameters["vmid"]) ** 3
    known = BUFFER["offset"] + BUFFER["gain"] * inputs + BUFFER["cubic"] * (inputs - 0.4) ** 3
    assert np.max(np.abs(fitted - known)) < 0.002 * LSB
    assert parameters["gain"] == pytest.approx(BUFFER["gain"], abs=1e-5)
    assert figures["buffer_residual_lsb"] < 0.005


def test_core_fit_returns_the_dynamics_and_the_wake_up(core_fit):
    _, (parameters, _, figures) = core_fit
    assert parameters["tau"] == pytest.approx(DYNAMICS["tau"], rel=2e-3)
    assert parameters["slew_rate"] == pytest.approx(DYNAMICS["slew_rate"], rel=2e-3)
    assert parameters["t_wake"] == pytest.approx(1.5e-6, abs=5e-9)
    assert figures["off_level_mv"] == pytest.approx(2.0, abs=1e-9)
    assert figures["buffer_slew_v_per_us"] < 0.95 * DYNAMICS["slew_rate"] * 1e-6


def test_core_fit_returns_the_held_resistance(core_fit):
    """205 Ohm beside the 10 kOhm load reads 20.1 mV above the 2 mV off level under 100 uA, and the load is
    taken out again."""
    _, (parameters, _, figures) = core_fit
    assert probe_rise(HOLD_OHMS) == pytest.approx(20.09e-3, abs=0.01e-3)
    assert parameters["r_hold"] == pytest.approx(HOLD_OHMS, rel=1e-6)
    assert figures["hold_ohm"] == parameters["r_hold"]


def test_core_fit_names_only_parameters_of_the_model(core_fit):
    _, (parameters, _, _) = core_fit
    text = model_bench.MODEL_SOURCE.read_text()
    declared = set(re.findall(r"parameter real (\w+)", text)) | set(re.findall(r"`CONDUCTANCE\((\w+),", text))
    assert "r_hold" in parameters and set(parameters) <= declared


def test_core_fit_refuses_an_off_hold_without_its_probe():
    time, signals, holds = synthetic_core(known_array(), wake_delay=1.5e-6, hold_ohms=None)
    with pytest.raises(measure.MeasureError, match="pin moved 0 mV"):
        model_bench.fit_core(time, signals, holds, LSB)


def test_core_fit_returns_the_walk_in_both_ranges(core_fit):
    values, (_, walk, _) = core_fit
    assert [(int(code), int(low)) for code, low, _ in walk] == stimulus.core_walk()
    volts, _ = solve_array(values, stimulus.selects(1023, stimulus.LOW))
    level = BUFFER["offset"] + BUFFER["gain"] * volts["sum"] + BUFFER["cubic"] * (volts["sum"] - 0.4) ** 3
    row = [index for index, (code, low) in enumerate(stimulus.core_walk()) if (code, low) == (1023, stimulus.LOW)][0]
    assert walk[row, 2] == pytest.approx(level, abs=0.002 * LSB)


def test_core_fit_of_an_instant_wake_up_gives_no_delay():
    time, signals, holds = synthetic_core(known_array(), wake_delay=0.0, off_level=0.3)
    parameters, _, _ = model_bench.fit_core(time, signals, holds, LSB)
    assert parameters["t_wake"] == 0.0


def test_core_fit_refuses_a_core_run_that_stops_short():
    time, signals, holds = synthetic_core(known_array(), wake_delay=0.0)
    keep = time < stimulus.hold_times(holds)[-3][0]
    with pytest.raises(measure.MeasureError):
        model_bench.fit_core(time[keep], signals[:, keep], holds, LSB)


# HELD RESISTANCE

@pytest.mark.parametrize("ohms", [200.0, 400.0])
def test_hold_fit_returns_the_known_resistance(ohms):
    base = 1.5e-3
    fitted = blocks.fit_hold(base, base + probe_rise(ohms), 100e-6, 10e3)
    assert fitted == pytest.approx(ohms, rel=1e-9)
    # Taking the pin's rise over the probe current alone would read the load in parallel, 2 % low at 200 Ohm
    assert probe_rise(ohms) / 100e-6 < 0.985 * ohms


def test_hold_fit_refuses_a_pin_that_falls_or_does_not_move():
    rise = probe_rise(200.0)
    with pytest.raises(measure.MeasureError, match="pin moved"):
        blocks.fit_hold(1.5e-3 + rise, 1.5e-3, 100e-6, 10e3)
    with pytest.raises(measure.MeasureError, match="pin moved"):
        blocks.fit_hold(1.5e-3, 1.5e-3, 100e-6, 10e3)
    with pytest.raises(measure.MeasureError):
        blocks.fit_hold(0.0, rise, -100e-6, 10e3)


def test_hold_fit_refuses_a_floating_pin():
    """A pin held by the load alone rises by the probe current times 10 kOhm."""
    with pytest.raises(measure.MeasureError, match="pin moved 1000 mV"):
        blocks.fit_hold(0.0, 1.0, 100e-6, 10e3)


@pytest.mark.parametrize("index", [0, 1, 2, 3])
def test_hold_fit_refuses_a_value_that_is_not_a_number(index):
    arguments = [1.5e-3, 1.5e-3 + probe_rise(200.0), 100e-6, 10e3]
    arguments[index] = float("nan")
    with pytest.raises(measure.MeasureError, match="not a number"):
        blocks.fit_hold(*arguments)


def probe_points(text):
    """(time, current) pairs of the hold probe in a deck, and its two nodes."""
    line = [line for line in text.splitlines() if line.startswith("iprobe ")]
    assert len(line) == 1
    words = line[0].split("pwl(")[1].rstrip(")").split()
    points = [(float(time.rstrip("n")) * 1e-9, float(value)) for time, value in zip(words[::2], words[1::2])]
    return points, line[0].split()[1:3]


def test_core_deck_probes_the_pin_in_the_middle_of_the_off_hold():
    holds = stimulus.core_holds()
    off_start, off_stop = [span for hold, span in zip(holds, stimulus.hold_times(holds)) if hold.tag == "off"][0]
    text = model_bench.core_deck({"header": "header.spice", "netlist": "cells.spice"}, holds)
    points, nodes = probe_points(text)
    # Into out, from ground
    assert nodes == ["0", "out"]
    times, currents = zip(*points)
    assert max(currents) == pytest.approx(100e-6) and min(currents) == 0.0 and currents[-1] == 0.0
    on = [time for time, current in points if current > 0]
    assert on[0] == pytest.approx(off_start + 1e-6 + stimulus.SELECT_EDGE, abs=1e-12)
    assert on[-1] == pytest.approx(off_start + 2e-6, abs=1e-12)
    assert off_stop - max(times) > 0.9e-6
    assert " on hiz out vdd 0 firth_ladder" in text and "\nvhiz hiz 0 0\n" in text


def test_sweep_deck_has_no_probe():
    text = model_bench.core_deck({"header": "header.spice", "netlist": "cells.spice"}, sweep_bench.sweep_holds())
    assert "iprobe" not in text and "\nvhiz hiz 0 0\n" in text


# CORE STIMULUS

def test_core_run_puts_every_half_alone_on_each_reference():
    holds = [dict(hold.levels) for hold in stimulus.core_holds() if hold.tag == "array"]
    for half in stimulus.HALVES:
        assert sum(1 for levels in holds if sum(levels.values()) == 1 and levels[half]) == 1
        assert sum(1 for levels in holds if sum(levels.values()) == len(stimulus.HALVES) - 1 and not levels[half]) == 1


def test_core_run_walks_the_static_codes_in_both_ranges():
    walk = [(hold.code, hold.low) for hold in stimulus.core_holds() if hold.tag == "walk"]
    assert walk == list(stimulus.STATIC_WALK.codes)
    assert {(0, stimulus.LOW), (measure.CODES - 1, stimulus.LOW)} <= set(walk)
    assert len(walk) == (len(measure.TRANSITIONS) * 2 - 1) + 3


def test_core_run_gives_large_steps_their_time():
    holds = [hold for hold in stimulus.core_holds() if hold.tag == "walk"]
    long = [(hold.code, hold.low) for hold in holds if hold.hold == stimulus.STEP_HOLD]
    assert long == [(0, stimulus.HIGH), (measure.CODES - 1, stimulus.LOW), (0, stimulus.LOW)]


def test_core_run_powers_down_as_the_controller_does():
    holds = stimulus.core_holds()
    off = [index for index, hold in enumerate(holds) if not hold.on and hold.tag != "array"]
    assert len(off) == 1 and holds[off[0]].tag == "off"
    assert not any(dict(holds[off[0]].levels).values())
    wake = holds[off[0] + 1]
    assert (wake.tag, wake.on, wake.code) == ("wake", 1, stimulus.WAKE_CODE)
    assert dict(wake.levels) == stimulus.selects(stimulus.WAKE_CODE, stimulus.HIGH)


def test_core_run_holds_the_buffer_off_through_the_array_patterns():
    holds = stimulus.core_holds()
    tags = [hold.tag for hold in holds]
    last = len(tags) - 1 - tags[::-1].index("array")
    assert set(tags[:last + 1]) == {"array"} and tags[last + 1] == "off"
    assert not any(hold.on for hold in holds[:last + 2])
    assert all(hold.on for hold in holds[last + 2:])


def test_core_run_enters_only_the_settled_holds_slowly():
    holds = stimulus.core_holds()
    times = stimulus.hold_times(holds)
    inputs = stimulus.hold_inputs(holds)
    for hold in holds:
        expected = stimulus.SETTLED_EDGE if hold.tag in ("array", "walk") else stimulus.SELECT_EDGE
        assert hold.edge == expected, hold.tag
    assert stimulus.SETTLED_EDGE > stimulus.SELECT_EDGE
    # seg_a1 turns on alone in the second pattern and off again in the third, and the slew steps move it at 10 ns
    points = inputs["seg_a1"]
    second, third = times[1][0], times[2][0]
    assert (second, 0) in points and (second + stimulus.SETTLED_EDGE, 1) in points
    assert (third, 1) in points and (third + stimulus.SETTLED_EDGE, 0) in points
    slew = [start for hold, (start, _) in zip(holds, times) if hold.tag == "slew" and dict(hold.levels)["seg_a1"]][0]
    assert (slew, 0) in points and (slew + stimulus.SELECT_EDGE, 1) in points


def test_on_source_rises_once_at_the_wake_up():
    holds = stimulus.core_holds()
    times = stimulus.hold_times(holds)
    text = stimulus.on_include_text(holds)
    rise = times[[hold.tag for hold in holds].index("wake")][0]
    assert text.startswith("von on_drive 0 pwl(0.000n 0 ")
    assert text.split("pwl(")[1].startswith(f"0.000n 0 {rise * 1e9:.3f}n 0 {(rise + stimulus.SELECT_EDGE) * 1e9:.3f}n {{vdd}})")


def tolerance_in_force(commands, moment):
    """The truncation tolerance that a list of control lines sets at a moment of the run: a 'stop when time > T'
    hands over to the next 'option trtol' at the first point after T."""
    tolerance, stops = None, []
    for line in commands:
        if line.startswith("option trtol="):
            if not stops or stops[-1] < moment:
                tolerance = int(line.split("=")[1])
        elif line.startswith("stop when time > "):
            stops.append(float(line.split("> ")[1].rstrip("n")) * 1e-9)
    return tolerance


def test_core_deck_loosens_the_tolerance_over_the_settled_holds_only():
    holds = stimulus.core_holds()
    commands = model_bench.transient_commands(holds)
    for hold, (start, stop) in zip(holds, stimulus.hold_times(holds)):
        expected = model_bench.SETTLED_TRTOL if hold.tag in ("array", "walk") else model_bench.DEFAULT_TRTOL
        for moment in (start + 1e-9, stop - 1e-9):
            assert tolerance_in_force(commands, moment) == expected, (hold.tag, moment)
    assert model_bench.SETTLED_TRTOL > model_bench.DEFAULT_TRTOL == 7
    assert commands.count("run") == 1 and commands[-1] == "resume"
    text = model_bench.core_deck({"header": "header.spice", "netlist": "cells.spice"}, holds)
    assert "\n".join(commands) in text


def test_tolerance_reading_of_unequal_switches_in_both_orders():
    commands = ["option trtol=20", "stop when time > 1000.000n", "run", "delete all", "option trtol=7",
                "stop when time > 3000.000n", "resume", "delete all", "option trtol=20", "resume"]
    assert [tolerance_in_force(commands, moment) for moment in (0.5e-6, 2e-6, 4e-6)] == [20, 7, 20]
    swapped = [line.replace("=20", "=X").replace("=7", "=20").replace("=X", "=7") for line in commands]
    assert [tolerance_in_force(swapped, moment) for moment in (0.5e-6, 2e-6, 4e-6)] == [7, 20, 7]


def test_sweep_deck_keeps_the_default_tolerance():
    text = model_bench.core_deck({"header": "header.spice", "netlist": "cells.spice"}, sweep_bench.sweep_holds())
    assert "trtol" not in text and "\nrun\n" in text and "resume" not in text
    assert model_bench.transient_commands(sweep_bench.sweep_holds()) == ["run"]


# COMPILED MODEL

def test_model_source_uses_no_event_function():
    """OpenVAF compiles these and then runs them wrongly."""
    text = model_bench.MODEL_SOURCE.read_text()
    assert not re.findall(r"\b(cross|timer|transition|idtmod|absdelay)\s*\(", text)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    path = tmp_path_factory.mktemp("osdi") / "firth_ladder.osdi"
    subprocess.run(["openvaf", str(model_bench.MODEL_SOURCE), "-o", str(path)], check=True, capture_output=True)
    return path


def nominal_card(**changes):
    parameters = {}
    for half in stimulus.HALVES:
        nominal = 6.25e-6 if half.startswith("seg_") else 3.125e-6
        parameters[f"gp_{half}"], parameters[f"gn_{half}"] = nominal, nominal
    parameters.update({name: 12.5e-6 for name in blocks.SERIES}, g_term=6.25e-6)
    parameters.update(offset=0.0, gain=2.0, cubic=0.0, vmid=0.4, tau=100e-9, slew_rate=2e6)
    parameters.update(changes)
    return parameters


def run_model(folder, osdi, parameters, deck, text, output, columns=1):
    model_bench.write_card(folder, parameters, {"vdd": 1.8, "vrefp": VP, "vrefn": VN})
    (folder / "firth_ladder.osdi").symlink_to(osdi)
    model_bench.run_ngspice(folder, deck, text, [output])
    return measure.read_wave(folder / output, columns)


def network_level(parameters, code, low, source_ohms=1.0):
    """Output of the conductance network and the buffer's static transfer, with the deck's source resistance and
    the model's own in each reference."""
    values = {name: parameters[name] for name in blocks.UNKNOWNS[:-2]}
    values.update(leak_p=0.0, leak_n=0.0)
    vp, vn = VP, VN
    for _ in range(4):
        volts, currents = solve_array(values, stimulus.selects(code, low), vp, vn)
        vp = VP - (source_ohms + parameters.get("r_refp", 1e-3)) * currents["vrefp"]
        vn = VN - (source_ohms + parameters.get("r_refn", 1e-3)) * currents["vrefn"]
    inputs = volts["sum"]
    return parameters["offset"] + parameters["gain"] * inputs + parameters["cubic"] * (inputs - parameters["vmid"]) ** 3


def test_model_shows_the_switch_bow(tmp_path, compiled):
    """The compiled model, with every half 0.08 % stronger to vrefp, bows by about delta x (1 - x) 1024 at mid-scale
    in the high range, and in both ranges as its node equation does with the deck's 1 Ohm in each reference."""
    delta = 0.0008
    parameters = nominal_card()
    for half in stimulus.HALVES:
        parameters[f"gp_{half}"] *= 1 + delta
    _, (levels,) = run_model(tmp_path, compiled, parameters, "model_dc.sp", model_bench.static_model_deck(),
                             "model_dc.txt")
    inl = measure.endpoint_inl(levels[:measure.CODES])
    assert inl[512] == pytest.approx(delta * 0.25 * measure.CODES, rel=0.1)
    for low in (stimulus.HIGH, stimulus.LOW):
        ends = [network_level(parameters, code, low) for code in (0, 512, measure.CODES - 1)]
        expected = (ends[1] - ends[0]) / ((ends[2] - ends[0]) / (measure.CODES - 1)) - 512
        assert measure.endpoint_inl(levels[low * measure.CODES:(low + 1) * measure.CODES])[512] == pytest.approx(
            expected, abs=1e-3)


def test_model_levels_follow_offset_gain_and_cubic(tmp_path, compiled):
    parameters = nominal_card(offset=0.012, gain=1.9, cubic=0.8, vmid=0.38)
    _, (levels,) = run_model(tmp_path, compiled, parameters, "model_dc.sp", model_bench.static_model_deck(),
                             "model_dc.txt")
    for code in (0, 512, measure.CODES - 1):
        assert levels[code] == pytest.approx(network_level(parameters, code, stimulus.HIGH), abs=1e-6), code
    # About 0.3 V, 0.8 V and 1.3 V with the plain buffer
    assert levels[0] == pytest.approx(0.012 + 1.9 * 0.15 + 0.8 * (0.15 - 0.38) ** 3, abs=1e-6)


@pytest.fixture(scope="module")
def model_steps(tmp_path_factory, compiled):
    """The compiled model through the core run's steps, with the card fitted to 108 ns and 2.5 V/us, and held
    through 230 Ohm while off."""
    parameters = nominal_card(**blocks.fit_dynamics(108e-9, 32 * LSB, 2.5e6, 1023 * LSB), t_wake=2e-6, r_hold=230.0)
    holds = model_bench.step_holds()
    time, (volts,) = run_model(tmp_path_factory.mktemp("steps"), compiled, parameters, "model_steps.sp",
                               model_bench.step_model_deck(holds), "model_steps.txt")
    return parameters, model_bench.buffer_steps(time, volts, holds, LSB)


def test_model_steps_reproduce_the_measured_buffer(model_steps):
    _, steps = model_steps
    assert steps["pole_tau"] == pytest.approx(108e-9, rel=0.01)
    assert steps["slope"] == pytest.approx(2.5e6, rel=0.01)


def test_model_wakes_after_its_delay(model_steps):
    parameters, steps = model_steps
    own = blocks.model_step_time(steps["wake_level"], 0.5 * LSB, parameters["tau"], parameters["slew_rate"])
    assert steps["wake"] == pytest.approx(2e-6 + own, abs=20e-9)
    assert abs(steps["off_level"]) < 1e-6


def test_model_holds_the_probed_pin_through_its_card(model_steps):
    _, steps = model_steps
    assert abs(steps["probe_base"]) < 1e-6
    assert steps["probe_level"] == pytest.approx(probe_rise(230.0), rel=1e-4)
    fitted = blocks.fit_hold(steps["probe_base"], steps["probe_level"], model_bench.PROBE_CURRENT,
                             model_bench.LOAD_OHMS)
    assert fitted == pytest.approx(230.0, rel=1e-3)


def off_state_deck(on):
    """The model with every select at 0, its pin pulled through 20 kOhm to 1 V, and hiz at 0 and then at vdd."""
    lines = [
        "firth-ladder model, both off states",
        ".include model_card.inc",
        *model_bench.REFERENCES,
        *[f"v{port} {port} 0 0" for port in model_bench.PORTS],
        f"von on 0 {on}",
        "vhiz hiz 0 0",
        model_bench._model_instance(),
        "rpull out pull 20k",
        "vpull pull 0 1",
        ".control",
        "pre_osdi firth_ladder.osdi",
        "dc vhiz 0 1.8 1.8",
        "wrdata off.txt v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_model_off_holds_the_pin_or_lets_it_float(tmp_path, compiled):
    """Off, hiz low holds the pin through r_hold (12.3 mV of the 1 V pull through 20 kOhm), and hiz high leaves it
    on r_hiz (0.989 V). On, the buffer drives it at code 0 whatever the pull."""
    card = nominal_card(r_hold=250.0, r_hiz=1.8e6)
    hiz, (off,) = run_model(tmp_path, compiled, card, "off.sp", off_state_deck(0), "off.txt")
    assert list(hiz) == [0.0, 1.8]
    assert off[0] == pytest.approx(250.0 / 20250.0, abs=1e-6)
    assert off[1] == pytest.approx(1.8e6 / (1.8e6 + 20e3), abs=1e-6)
    (tmp_path / "on").mkdir()
    _, (on,) = run_model(tmp_path / "on", compiled, card, "on.sp", off_state_deck(1.8), "off.txt")
    assert on[0] == pytest.approx(network_level(card, 0, stimulus.HIGH), abs=1e-6)


def test_fitted_card_through_the_compiled_deck_gives_the_core_levels(tmp_path, core_fit):
    """The parameters fitted from the synthetic core run, written and compiled as the bench writes them, sweep to
    the core's walk levels. The deck's 1 Ohm in each reference, which the synthetic core lacks, moves a level by
    about 0.02 LSB (at code 191); a card at twice the gain, or with the offset's sign flipped (2.4 mV), moves them
    by far more."""
    _, (parameters, walk, _) = core_fit
    model_bench.write_model(tmp_path, parameters, {"vdd": 1.8, "vrefp": VP, "vrefn": VN})
    levels = model_bench.model_transfer(tmp_path)
    figures = model_bench.agreement(levels, walk, LSB)
    assert figures["level_error_lsb"] < 0.1
    assert abs(figures["span_ratio_error"]) < 1e-5
    for code, low in ((0, stimulus.HIGH), (512, stimulus.HIGH), (measure.CODES - 1, stimulus.LOW)):
        assert levels[code + low * measure.CODES] == pytest.approx(network_level(parameters, code, low), abs=1e-6)


def test_card_at_twice_the_gain_or_a_flipped_offset_misses_the_levels(tmp_path, core_fit):
    _, (parameters, walk, _) = core_fit
    for name, changes in (("gain", {"gain": 2 * parameters["gain"]}), ("offset", {"offset": -parameters["offset"]})):
        folder = tmp_path / name
        folder.mkdir()
        model_bench.write_model(folder, dict(parameters, **changes), {"vdd": 1.8, "vrefp": VP, "vrefn": VN})
        figures = model_bench.agreement(model_bench.model_transfer(folder), walk, LSB)
        assert figures["level_error_lsb"] > 2.0, name


# LONG SWEEP

def test_sweep_figures_of_a_known_transfer():
    high, low = line(), line(high=0.8)
    lsb = (high[-1] - high[0]) / (measure.CODES - 1)
    high[640:] += 0.3 * lsb
    high[-1] -= 0.3 * lsb
    figures = sweep_bench.sweep_figures(np.concatenate([high, low]))
    assert figures["dnl_high_lsb"] == pytest.approx(0.3, abs=0.01)
    assert figures["span_ratio"] == pytest.approx(0.5, abs=1e-3)


def test_sweep_reports_a_span_ratio_off_one_half():
    """A low range of 0.4995 of the high range's span must read as 0.4995, not as the nominal 0.5, in the figures
    and in the report's row."""
    high, low = line(), line(high=0.3 + 0.4995 * 1.0)
    figures = sweep_bench.sweep_figures(np.concatenate([high, low]))
    assert figures["span_ratio"] == pytest.approx(0.4995, abs=1e-9)
    model = {"inl_high_lsb": 0.2, "inl_low_lsb": 0.3, "step_min_lsb": 0.9}
    text = sweep_report.markdown([("tt", 1, figures, model, 0.01, 0.02)], "a test")
    row = [line for line in text.splitlines() if line.startswith("| tt | 1 |")]
    assert len(row) == 1 and "| 0.49950 |" in row[0]


def test_sweep_report_reads_printed_figures(tmp_path):
    (tmp_path / "command.log").write_text("inl_high_lsb = 0.31\nnoise from a tool\nstep_min_lsb = -0.02\n")
    assert measure.read_figures(tmp_path / "command.log") == {"inl_high_lsb": 0.31, "step_min_lsb": -0.02}


@pytest.mark.parametrize("text", ["", "inl_high_lsb = high\n"])
def test_sweep_report_refuses_a_garbled_log(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_figures(tmp_path / "command.log")


def test_sweep_report_refuses_a_missing_log(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_figures(tmp_path / "command.log")


def test_inl_difference_of_a_known_bump():
    sweep = np.concatenate([line(), line(high=0.8)])
    model = sweep.copy()
    model[1024 + 300] += 0.25 * (sweep[1025] - sweep[1024])
    high, low = sweep_report.inl_difference(sweep, model)
    assert high == pytest.approx(0.0, abs=1e-9)
    assert low == pytest.approx(0.25, abs=1e-6)


def test_model_bench_without_its_corner_fails(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "VREFP", "VREFN", "IBIAS"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert model_bench.command("model bench", model_bench.run) == 1
    assert "not in the environment" in capsys.readouterr().err
