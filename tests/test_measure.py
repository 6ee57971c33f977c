import math

import numpy as np
import pytest

from scripts import measure

VREFP, VREFN = 0.65, 0.15
LSB = measure.lsb_high(VREFP, VREFN)


def ladder_levels(bumps=None, low_gain=0.5):
    """Codes, ranges and outputs of an ideal DAC, with bumps {code: extra LSB} added from that code up."""
    codes = sorted({code for pair in measure.TRANSITIONS for code in pair} | {0, 1023})
    rows = []
    for code in codes:
        extra = sum(value for start, value in (bumps or {}).items() if code >= start)
        rows.append((code, 0, measure.ideal(code, 0, VREFP, VREFN) + extra * LSB))
    for code in (0, 1023):
        rows.append((code, 1, 2 * VREFN + low_gain * (measure.ideal(code, 0, VREFP, VREFN) - 2 * VREFN)))
    return np.array(rows).T


# STATIC

def test_ideal_line_has_no_dnl_and_half_span():
    figures = measure.static_figures(*ladder_levels(), VREFP, VREFN)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["span_ratio"] == pytest.approx(0.5, abs=1e-12)


def test_dnl_of_one_wide_step():
    # A step 0.3 LSB too wide at 512 also moves the endpoint LSB by 0.3/1023
    figures = measure.static_figures(*ladder_levels({512: 0.3}), VREFP, VREFN)
    lsb = (1023 + 0.3) / 1023
    assert figures["dnl_lsb"] == pytest.approx((1.3 / lsb) - 1, rel=1e-6)
    assert figures["dnl_worst_code"] == 512


@pytest.mark.parametrize("first, second, worst", [((64, 0.2), (512, -0.4), 512), ((64, -0.4), (512, 0.2), 64)])
def test_largest_dnl_is_picked_in_either_order(first, second, worst):
    figures = measure.static_figures(*ladder_levels(dict([first, second])), VREFP, VREFN)
    assert figures["dnl_worst_code"] == worst
    assert figures["dnl_lsb"] == pytest.approx(0.4, abs=0.002)


def test_span_ratio_follows_the_low_range():
    assert measure.static_figures(*ladder_levels(low_gain=0.25), VREFP, VREFN)["span_ratio"] == pytest.approx(0.25, abs=1e-12)


def test_missing_code_fails():
    codes, ranges, volts = ladder_levels()
    keep = codes != 511
    with pytest.raises(measure.MeasureError, match="511"):
        measure.static_figures(codes[keep], ranges[keep], volts[keep], VREFP, VREFN)


def test_falling_high_range_fails():
    codes, ranges, volts = ladder_levels()
    with pytest.raises(measure.MeasureError, match="falls"):
        measure.static_figures(codes, ranges, -volts, VREFP, VREFN)


def test_offset_and_gain_error():
    codes, ranges, volts = ladder_levels()
    # 2 mV of offset and a high-range span 0.3 % long, from code 0 up
    volts = 2e-3 + 2 * VREFN + (volts - 2 * VREFN) * 1.003
    figures = measure.static_figures(codes, ranges, volts, VREFP, VREFN)
    assert figures["offset_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(0.3, rel=1e-6)
    figures = measure.static_figures(codes, ranges, 2 * VREFN - 3e-3 + (volts - 2 * VREFN - 2e-3) / 1.003 * 0.996,
                                     VREFP, VREFN)
    assert figures["offset_mv"] == pytest.approx(-3.0, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(-0.4, rel=1e-6)


def test_held_levels_read_the_end_of_each_hold():
    steps = [(0, 3e-6, 0, 0), (3e-6, 6e-6, 1023, 0), (6e-6, 9e-6, 1023, 1)]
    time = np.linspace(0, 9e-6, 9001)
    # Each hold settles from the level before with 200 ns, so its start reads wrong and its end right
    targets = [0.3, 1.299, 0.7995]
    volts = np.full_like(time, targets[0])
    for (start, stop, _, _), before, after in zip(steps[1:], targets, targets[1:]):
        inside = time >= start
        volts[inside] = after + (before - after) * np.exp(-(time[inside] - start) / 200e-9)
    rows = measure.held_levels(time, volts, steps, before=10e-9)
    assert rows[:, :2].tolist() == [[0, 0], [1023, 0], [1023, 1]]
    assert rows[:, 2] == pytest.approx(targets, abs=1e-6)


def test_held_levels_refuse_a_short_wave():
    time = np.linspace(0, 5e-6, 501)
    with pytest.raises(measure.MeasureError, match="reaches past"):
        measure.held_levels(time, np.ones_like(time), [(0, 3e-6, 0, 0), (3e-6, 6e-6, 1, 0)], before=10e-9)


# SETTLING

def exponential(tau, edge=1e-6, end=6e-6, start=0.3, stop=1.3):
    time = np.linspace(0, end, 60001)
    volts = np.where(time < edge, start, stop + (start - stop) * np.exp(-(time - edge) / tau))
    return time, volts


def test_settling_of_a_single_pole():
    tau = 100e-9
    time, volts = exponential(tau)
    tolerance = 0.5 * LSB
    expected = tau * math.log(1.0 / tolerance)
    assert measure.settle_time(time, volts, 1e-6, tolerance, swing=0.9) == pytest.approx(expected, rel=2e-3)


def test_settling_counts_from_the_given_edge():
    time, volts = exponential(100e-9)
    early = measure.settle_time(time, volts, 1e-6, 0.5 * LSB, swing=0.9)
    late = measure.settle_time(time, volts, 1.2e-6, 0.5 * LSB, swing=0.1)
    assert early - late == pytest.approx(0.2e-6, rel=1e-6)


def test_settling_takes_the_last_exit_of_a_ring():
    time = np.linspace(0, 4e-6, 40001)
    volts = np.where(time > 1e-6, 1.0 + 0.01 * np.exp(-(time - 1e-6) / 300e-9) * np.cos(2 * np.pi * 2e6 * (time - 1e-6)),
                     0.3)
    tolerance = 1e-3
    settled = measure.settle_time(time, volts, 1e-6, tolerance, swing=0.6)
    after = time > 1e-6 + settled + 1e-9
    assert np.all(np.abs(volts[after] - volts[-1]) <= tolerance)
    # The first entry into the band comes near 0.125 us, the last exit after the peak at 0.5 us
    assert 0.5e-6 < settled < 0.625e-6


def test_settling_of_a_falling_step():
    tau = 80e-9
    time, volts = exponential(tau, start=1.3, stop=0.3)
    expected = tau * math.log(1.0 / (0.5 * LSB))
    assert measure.settle_time(time, volts, 1e-6, 0.5 * LSB, swing=0.9) == pytest.approx(expected, rel=2e-3)


def rise_and_fall(rise, fall):
    """0.3 V to 1.3 V at 2 us and back at 6 us, each a ramp of the given length to the new level."""
    time = np.linspace(0, 10e-6, 100001)
    up = np.clip((time - 2e-6) / rise, 0, 1)
    down = np.clip((time - 6e-6) / fall, 0, 1)
    return time, 0.3 + 1.0 * up - 1.0 * down


@pytest.mark.parametrize("rise, fall", [(0.8e-6, 0.5e-6), (0.5e-6, 0.8e-6)])
def test_settling_of_rise_and_fall_in_either_order(rise, fall):
    time, volts = rise_and_fall(rise, fall)
    tolerance = 0.5 * LSB
    up = measure.settle_time(time, volts, 2e-6, tolerance, swing=0.9, end=6e-6 - 10e-9)
    down = measure.settle_time(time, volts, 6e-6, tolerance, swing=0.9, end=10e-6 - 10e-9)
    # A ramp enters the band of its end level one band's share of the ramp early
    assert up == pytest.approx(rise * (1 - tolerance), rel=1e-3)
    assert down == pytest.approx(fall * (1 - tolerance), rel=1e-3)
    assert max(up, down) == pytest.approx(0.8e-6 * (1 - tolerance), rel=1e-3)


def test_flat_wave_does_not_settle():
    time = np.linspace(0, 6e-6, 6001)
    with pytest.raises(measure.MeasureError, match="moves"):
        measure.settle_time(time, np.full_like(time, 0.3), 1e-6, 0.5 * LSB, swing=0.9)


def test_step_short_of_its_swing_fails():
    time, volts = exponential(100e-9, stop=0.8)
    with pytest.raises(measure.MeasureError, match="moves"):
        measure.settle_time(time, volts, 1e-6, 0.5 * LSB, swing=0.9)
    assert measure.settle_time(time, volts, 1e-6, 0.5 * LSB, swing=0.45) > 0


def test_settling_without_a_swing_fails():
    time, volts = exponential(100e-9)
    with pytest.raises(measure.MeasureError, match="swing"):
        measure.settle_time(time, volts, 1e-6, 0.5 * LSB, swing=0.0)


def test_settling_window_outside_the_wave_fails():
    time, volts = exponential(100e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, volts, 7e-6, 0.5 * LSB, swing=0.9)


# OVERSHOOT

def ringing(peak, start=0.0, stop=1.3):
    """A step from start to stop at 1 us whose first peak passes stop by peak (V) and dies out."""
    time = np.linspace(0, 8e-6, 80001)
    after = np.clip(time - 1e-6, 0, None)
    damped = np.exp(-after / 0.3e-6) * np.cos(2 * np.pi * 1e6 * after)
    volts = np.where(time < 1e-6, start, stop - (stop - start) * damped)
    # Scale the ring so that its first peak past stop is the given one
    first = np.max((volts - stop) * np.sign(stop - start))
    return time, stop + (volts - stop) * peak / first


def test_overshoot_of_a_rising_step():
    time, volts = ringing(2e-3)
    assert measure.overshoot(time, volts, 1e-6, 8e-6) == pytest.approx(2e-3, rel=1e-3)


def test_overshoot_of_a_falling_step():
    time, volts = ringing(1e-3, start=1.3, stop=0.3)
    assert measure.overshoot(time, volts, 1e-6, 8e-6) == pytest.approx(1e-3, rel=1e-3)


def test_undershoot_is_not_overshoot():
    time, volts = exponential(100e-9)
    assert measure.overshoot(time, volts, 1e-6, 6e-6 - 1e-9) == pytest.approx(0.0, abs=1e-9)
    # The same wave seen as a fall from its end would be read wrongly if the sign were swapped
    time, volts = exponential(100e-9, start=1.3, stop=0.3)
    assert measure.overshoot(time, volts, 1e-6, 6e-6 - 1e-9) == pytest.approx(0.0, abs=1e-9)


def test_overshoot_window_outside_the_wave_fails():
    time, volts = ringing(2e-3)
    with pytest.raises(measure.MeasureError):
        measure.overshoot(time, volts, 1e-6, 9e-6)


def test_read_wave_refuses_short_or_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wave(path, 1)
    path.write_text("0 1 2\n1e-9 1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wave(path, 1)
    with pytest.raises(measure.MeasureError):
        measure.read_wave(tmp_path / "absent.txt", 1)


# WHOLE CIRCUIT

def walk_wave(steps, error_at=None, glitch=0.0, glitch_at=None):
    time = np.linspace(0, steps[-1][1], 200001)
    volts = np.zeros_like(time)
    for index, (start, stop, code, low) in enumerate(steps):
        inside = (time >= start) & (time <= stop)
        level = measure.ideal(code, low, VREFP, VREFN) + (error_at[1] * LSB if error_at and error_at[0] == index else 0.0)
        volts[inside] = level
        if index == glitch_at:
            volts[inside & (time < start + 50e-9)] = level + glitch * LSB
    return time, volts


STEPS = [(0, 5e-6, 0, 0), (5e-6, 10e-6, 1023, 0), (10e-6, 15e-6, 1023, 1), (15e-6, 20e-6, 512, 1), (20e-6, 25e-6, 512, 0)]


def test_function_error_of_one_code():
    time, volts = walk_wave(STEPS, error_at=(3, -0.7))
    figures = measure.function_figures(time, volts, STEPS, VREFP, VREFN, window=0.2e-6)
    assert figures["error_lsb"] == pytest.approx(0.7, rel=1e-6)
    assert (figures["error_worst_code"], figures["error_worst_low"]) == (512, 1)


def test_function_picks_the_larger_error_in_either_order():
    for first, second, code in ((1, 2, 1023), (2, 1, 1023)):
        time, volts = walk_wave(STEPS, error_at=(first, 0.4))
        volts = volts + np.where((time >= STEPS[second][0]) & (time <= STEPS[second][1]), 0.9 * LSB, 0.0)
        figures = measure.function_figures(time, volts, STEPS, VREFP, VREFN, window=0.2e-6)
        assert figures["error_lsb"] == pytest.approx(0.9, rel=1e-6)
        assert figures["error_worst_low"] == (second == 2)


def test_glitch_past_the_upper_level():
    time, volts = walk_wave(STEPS, glitch=3.0, glitch_at=2)
    figures = measure.function_figures(time, volts, STEPS, VREFP, VREFN, window=0.2e-6)
    # The range change at step 2 falls from 1.299 V, so the spike reaches 3 LSB above the new level but stays below the old one
    assert figures["glitch_lsb"] == pytest.approx(0.0, abs=1e-9)
    time, volts = walk_wave(STEPS, glitch=-2.5, glitch_at=2)
    assert measure.function_figures(time, volts, STEPS, VREFP, VREFN, window=0.2e-6)["glitch_lsb"] == pytest.approx(2.5, rel=1e-6)


def test_glitch_is_not_counted_at_a_code_change():
    time, volts = walk_wave(STEPS, glitch=-4.0, glitch_at=1)
    assert measure.function_figures(time, volts, STEPS, VREFP, VREFN, window=0.2e-6)["glitch_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_glitch_past_the_higher_level_of_a_rising_change():
    time, volts = walk_wave(STEPS, glitch=1.5, glitch_at=4)
    assert measure.function_figures(time, volts, STEPS, VREFP, VREFN, window=0.2e-6)["glitch_lsb"] == pytest.approx(1.5, rel=1e-6)


def test_function_wave_too_short_fails():
    time, volts = walk_wave(STEPS)
    keep = time < 20e-6
    with pytest.raises(measure.MeasureError):
        measure.function_figures(time[keep], volts[keep], STEPS, VREFP, VREFN, window=0.2e-6)


# POWER-UP

def test_excursion_of_a_power_up_bump():
    time = np.linspace(0, 20e-6, 20001)
    volts = 0.3 + 0.17 * np.exp(-(((time - 6.7e-6) / 1e-6) ** 2))
    assert measure.excursion_above(time, volts, 20e-6, 0.3) == pytest.approx(0.17, rel=1e-6)
    # Only the wave up to stop counts
    assert measure.excursion_above(time, volts, 3e-6, 0.3) == pytest.approx(0.17 * math.exp(-3.7 ** 2), rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.05, 0.12), (0.12, 0.05)])
def test_excursion_takes_the_higher_bump_in_either_order(first, second):
    time = np.linspace(0, 20e-6, 20001)
    volts = 0.3 + first * np.exp(-(((time - 5e-6) / 0.5e-6) ** 2)) + second * np.exp(-(((time - 12e-6) / 0.5e-6) ** 2))
    assert measure.excursion_above(time, volts, 20e-6, 0.3) == pytest.approx(0.12, rel=1e-6)


def test_excursion_below_the_level_is_negative():
    time = np.linspace(0, 10e-6, 101)
    assert measure.excursion_above(time, np.full_like(time, 0.29), 10e-6, 0.3) == pytest.approx(-0.01, rel=1e-9)


def test_excursion_before_the_wave_fails():
    time = np.linspace(1e-6, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.excursion_above(time, np.ones_like(time), 0.5e-6, 0.3)
