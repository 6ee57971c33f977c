import numpy as np
import pytest

from scripts import measure, post, stimulus

VREFP, VREFN = 0.65, 0.15
LSB = measure.lsb_high(VREFP, VREFN)


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREFP", str(VREFP))
    monkeypatch.setenv("SIGNOFF_VREFN", str(VREFN))
    return tmp_path


def write_wave(path, time, volts):
    np.savetxt(path, np.column_stack([time, volts]), fmt="%.12e")


def held_wave(steps, levels, tau=50e-9, start=0.0, points=200):
    """A wave that moves from each level to the next with one time constant, sampled densely after each edge."""
    times, volts = [], []
    previous = start
    for (begin, end, _, _), level in zip(steps, levels):
        knee = min(20 * tau, 0.8 * (end - begin))
        offsets = np.concatenate([np.linspace(0, knee, points), np.linspace(knee, end - begin, points)[1:]])
        times.append(begin + offsets[:-1])
        volts.append(level + (previous - level) * np.exp(-offsets[:-1] / tau))
        previous = level
    times.append([steps[-1][1]])
    volts.append([previous])
    return np.concatenate(times), np.concatenate(volts)


# STATIC

def static_levels(bumps=None, offset=0.0, low_gain=0.5):
    levels = []
    for _, _, code, low in stimulus.static_steps():
        level = measure.ideal(code, 0, VREFP, VREFN) + offset
        level += sum(value for start, value in (bumps or {}).items() if code >= start) * LSB
        if low:
            level = 2 * VREFN + offset + low_gain * (measure.ideal(code, 0, VREFP, VREFN) - 2 * VREFN)
        levels.append(level)
    return levels


def test_static_figures_of_a_known_walk(corner, capsys):
    steps = stimulus.static_steps()
    time, volts = held_wave(steps, static_levels({448: 0.3}, offset=-2e-3, low_gain=0.4995), start=0.3)
    write_wave(corner / "static.txt", time, volts)
    assert post.main(["post", "static"]) == 0
    figures = measure.read_figures_text(capsys.readouterr().out)
    lsb = (1023 + 0.3) / 1023
    assert figures["dnl_lsb"] == pytest.approx(1.3 / lsb - 1, rel=1e-3)
    assert figures["dnl_code"] == 448
    assert figures["span_ratio"] == pytest.approx(0.4995 / (1 + 0.3 * LSB / 0.999), rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(-2.0, rel=1e-4)
    assert figures["gain_error_pct"] == pytest.approx(0.3 * LSB / 0.999 * 100, rel=1e-3)


def test_static_of_a_short_wave_fails(corner, capsys):
    steps = stimulus.static_steps()
    time, volts = held_wave(steps, static_levels(), start=0.3)
    keep = time < steps[-1][0]
    write_wave(corner / "static.txt", time[keep], volts[keep])
    assert post.main(["post", "static"]) == 1
    assert "reaches past" in capsys.readouterr().err


# FUNCTION

def function_wave(error=None, glitch=None, wake_tau=0.5e-6, bump_mv=0.0, overshoot_lsb=0.0, bump_at=6e-6):
    """The function walk's output from power-up: near 0 V while off with a bump during the ramp, a wake-up with the
    given time constant and overshoot into the first code, then each code's ideal level with one held error."""
    walk = stimulus.FUNCTION_WALK
    steps = stimulus.steps(walk)
    levels = [measure.ideal(code, low, VREFP, VREFN) for _, _, code, low in steps]
    if error:
        levels[error[0]] += error[1] * LSB
    time, volts = held_wave(steps[1:], levels[1:], start=levels[0])

    off = np.linspace(0, walk.wake, 2001)[:-1]
    off_volts = bump_mv * 1e-3 * np.exp(-(((off - bump_at) / 0.3e-6) ** 2))
    first = steps[0]
    knee = min(20 * wake_tau, 0.8 * (first[1] - first[0]))
    wake = first[0] + np.concatenate([np.linspace(0, knee, 4001), np.linspace(knee, first[1] - first[0], 600)[1:-1]])
    # The overshoot is a bump past the level ten time constants after the edge, where the rise has all but ended
    after = wake - first[0]
    bump = overshoot_lsb * LSB * np.exp(-(((after - 10 * wake_tau) / (0.5 * wake_tau)) ** 2))
    wake_volts = levels[0] * (1 - np.exp(-after / wake_tau)) + bump
    if glitch:
        index, size = glitch
        inside = (time >= steps[index][0]) & (time < steps[index][0] + 50e-9)
        volts[inside] = levels[index] + size * LSB
    return np.concatenate([off, wake, time]), np.concatenate([off_volts, wake_volts, volts]), steps


def run_function(corner, capsys, **wave):
    time, volts, _ = function_wave(**wave)
    write_wave(corner / "function.txt", time, volts)
    assert post.main(["post", "function"]) == 0
    return measure.read_figures_text(capsys.readouterr().out)


def test_function_of_an_ideal_walk(corner, capsys):
    figures = run_function(corner, capsys)
    assert figures["error_lsb"] == pytest.approx(0, abs=1e-3)
    assert figures["glitch_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["powerup_peak_mv"] == pytest.approx(0, abs=1e-9)


def test_function_error_and_its_code(corner, capsys):
    steps = stimulus.steps(stimulus.FUNCTION_WALK)
    index = next(i for i, step in enumerate(steps) if step[2:] == (512, 1))
    figures = run_function(corner, capsys, error=(index, -0.8))
    assert figures["error_lsb"] == pytest.approx(0.8, rel=1e-3)
    assert (figures["error_code"], figures["error_low"]) == (512, 1)


def test_function_glitch_at_a_range_change(corner, capsys):
    steps = stimulus.steps(stimulus.FUNCTION_WALK)
    # 1023 high to 1023 low falls, so a spike below the new level is a glitch
    index = next(i for i in range(1, len(steps)) if steps[i][2:] == (1023, 1) and steps[i - 1][2:] == (1023, 0))
    figures = run_function(corner, capsys, glitch=(index, -1.5))
    assert figures["glitch_lsb"] == pytest.approx(1.5, rel=1e-3)


@pytest.mark.parametrize("bump_at", [6e-6, 11e-6, 13.5e-6])
def test_function_power_up_peak(corner, capsys, bump_at):
    """Bumps during the ramp, after it and after reset's release at 11.9 us are all before en's edge at 15 us."""
    assert stimulus.FUNCTION_WALK.wake == 15e-6 and stimulus.FUNCTION_WALK.release == 11.9e-6
    figures = run_function(corner, capsys, bump_mv=7.0, bump_at=bump_at)
    assert figures["powerup_peak_mv"] == pytest.approx(7.0, rel=1e-4)


@pytest.mark.parametrize("tau", [0.3e-6, 0.9e-6])
def test_function_wake_up_time(corner, capsys, tau):
    figures = run_function(corner, capsys, wake_tau=tau)
    level = measure.ideal(1023, 0, VREFP, VREFN)
    assert figures["wakeup_us"] == pytest.approx(tau * np.log(level / (0.5 * LSB)) * 1e6, rel=2e-3)
    assert figures["wakeup_overshoot_lsb"] == pytest.approx(0, abs=1e-6)


def test_function_wake_up_overshoot(corner, capsys):
    figures = run_function(corner, capsys, wake_tau=0.2e-6, overshoot_lsb=3.0)
    assert figures["wakeup_overshoot_lsb"] == pytest.approx(3.0, abs=0.1)


def test_function_without_a_wake_up_fails(corner, capsys):
    time, volts, steps = function_wave()
    volts = np.where(time < steps[1][0], 0.0, volts)
    write_wave(corner / "function.txt", time, volts)
    assert post.main(["post", "function"]) == 1
    assert "moves" in capsys.readouterr().err


# SETTLING

def settle_wave(rise_tau, fall_tau, top=None):
    walk = stimulus.SETTLE_WALK
    steps = stimulus.steps(walk)
    levels = [measure.ideal(code, low, VREFP, VREFN) for _, _, code, low in steps]
    if top is not None:
        levels[1] = top
    time, volts = held_wave(steps[:2], levels[:2], tau=rise_tau, start=levels[0])
    fall_time, fall_volts = held_wave(steps[2:], levels[2:], tau=fall_tau, start=levels[1])
    return np.concatenate([time[:-1], fall_time]), np.concatenate([volts[:-1], fall_volts])


@pytest.mark.parametrize("rise_tau, fall_tau", [(160e-9, 100e-9), (100e-9, 160e-9)])
def test_settling_takes_the_slower_step(corner, capsys, rise_tau, fall_tau):
    write_wave(corner / "settle.txt", *settle_wave(rise_tau, fall_tau))
    assert post.main(["post", "settle"]) == 0
    figures = measure.read_figures_text(capsys.readouterr().out)
    swing = measure.ideal(1023, 0, VREFP, VREFN) - measure.ideal(0, 0, VREFP, VREFN)
    expected = 160e-9 * np.log(swing / (0.5 * LSB)) * 1e6
    assert figures["t_settle_us"] == pytest.approx(expected, rel=2e-3)
    assert figures["t_rise_us" if rise_tau > fall_tau else "t_fall_us"] == pytest.approx(expected, rel=2e-3)


def test_settling_of_a_walk_that_never_steps_fails(corner, capsys):
    write_wave(corner / "settle.txt", *settle_wave(100e-9, 100e-9, top=measure.ideal(0, 0, VREFP, VREFN)))
    assert post.main(["post", "settle"]) == 1
    assert "moves" in capsys.readouterr().err


def test_settling_of_a_short_step_fails(corner, capsys):
    write_wave(corner / "settle.txt", *settle_wave(100e-9, 100e-9, top=0.9))
    assert post.main(["post", "settle"]) == 1
