import pathlib
import re

import numpy as np
import pytest

from scripts import measure, post, stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent


def level(points, time):
    times, levels = zip(*points)
    return np.interp(time, times, levels)


@pytest.mark.parametrize("name", sorted(stimulus.WALKS))
def test_committed_stimulus_is_current(name):
    committed = (ROOT / "benches" / f"{name}_stimulus.inc").read_text()
    assert committed == stimulus.include_text(stimulus.WALKS[name], name)


@pytest.mark.parametrize("walk", list(stimulus.WALKS.values()))
def test_each_edge_loads_its_code(walk):
    signals = stimulus.inputs(walk)
    for edge, (code, low) in zip(stimulus.edges(walk), walk.codes):
        assert level(signals["clk"], edge - 1e-9) == 0 and level(signals["clk"], edge + 2e-9) == 1
        assert level(signals["rst_n"], edge) == 1
        assert level(signals["low_range"], edge) == low
        assert sum(int(level(signals[f"code{bit}"], edge)) << bit for bit in range(10)) == code


@pytest.mark.parametrize("walk", list(stimulus.WALKS.values()))
def test_reset_is_held_until_the_supply_is_up(walk):
    signals = stimulus.inputs(walk)
    assert level(signals["rst_n"], walk.powered) == 0
    assert walk.powered < walk.release < walk.wake - stimulus.PERIOD / 2
    # Released clear of the clock's edges
    assert all(abs(walk.release - stimulus.PERIOD * k / 2) > 0.5e-6 for k in range(2 * int(walk.wake / stimulus.PERIOD) + 1))


@pytest.mark.parametrize("walk", list(stimulus.WALKS.values()))
def test_en_rises_at_one_edge_after_reset(walk):
    signals = stimulus.inputs(walk)
    rising = [k * stimulus.PERIOD for k in range(1, int(stimulus.end_time(walk) / stimulus.PERIOD) + 1)]
    loaded = [edge for edge in rising if level(signals["en"], edge) == 1]
    assert loaded[0] == pytest.approx(walk.wake) and level(signals["rst_n"], walk.wake) == 1
    assert all(level(signals["en"], edge) == 0 for edge in rising if edge < walk.wake - 1e-12)
    assert all(level(signals["en"], edge) == 1 for edge in rising if edge > walk.wake)


def test_function_walk_reads_its_first_code_after_the_wake_up():
    start, stop, code, low = stimulus.steps(stimulus.FUNCTION_WALK)[0]
    assert start == stimulus.FUNCTION_WALK.wake
    assert stop - 0.2e-6 - start >= 10e-6
    assert (code, low) == (1023, stimulus.HIGH)


def test_function_walk_waits_for_the_supply_ramp():
    deck = (ROOT / "benches" / "function.sp").read_text()
    assert "pwl(0 0 10u {vdd})" in deck and stimulus.FUNCTION_WALK.powered >= 10e-6


def test_function_walk_covers_the_boundaries_and_range_changes():
    walk = stimulus.FUNCTION_WALK.codes
    high = {code for code, low in walk if low == 0}
    assert {0, 1, 1023} | {64 * k - 1 for k in range(1, 16)} | {64 * k for k in range(1, 16)} <= high
    changes = {(walk[i - 1], walk[i]) for i in range(1, len(walk)) if walk[i - 1][1] != walk[i][1]}
    for code in (512, 1023):
        assert ((code, 0), (code, 1)) in changes and ((code, 1), (code, 0)) in changes


def test_steps_follow_the_edges():
    walk = stimulus.SETTLE_WALK
    steps = stimulus.steps(walk)
    assert [step[2:] for step in steps] == list(walk.codes)
    assert steps[0][0] == walk.wake and steps[1][0] == walk.wake + walk.first_hold
    assert steps[2][0] - steps[1][0] == pytest.approx(stimulus.PERIOD)
    assert steps[-1][1] == stimulus.end_time(walk)


def test_post_fails_without_its_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREFP", "0.65")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.15")
    for bench in post.BENCHES:
        assert post.main(["post", bench]) == 1
    assert "error:" in capsys.readouterr().err


def test_post_fails_without_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VREFP", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "static"]) == 1
    assert post.main(["post", "nobench"]) == 2


@pytest.mark.parametrize("name", sorted(stimulus.WALKS))
def test_deck_runs_to_the_end_of_its_walk(name):
    deck = (ROOT / "benches" / f"{name}.sp").read_text()
    stop = next(line.split()[2] for line in deck.split("\n") if line.startswith(".tran"))
    assert float(stop.rstrip("u")) * 1e-6 == pytest.approx(stimulus.end_time(stimulus.WALKS[name]))
    assert f"{name}_stimulus.inc" in deck


# STATIC WALK

def test_committed_static_stimulus_is_current():
    assert (ROOT / "benches" / "static_stimulus.inc").read_text() == stimulus.static_include_text()


def test_selects_of_a_code():
    levels = stimulus.selects(3 * 64 + 5, stimulus.HIGH)
    assert [levels[f"seg_a{k}"] for k in range(1, 16)] == [1, 1, 1] + [0] * 12
    assert [levels[f"bit_a{k}"] for k in range(6)] == [1, 0, 1, 0, 0, 0]
    assert all(levels[name.replace("_a", "_b")] == levels[name] for name in levels if "_a" in name)
    low = stimulus.selects(3 * 64 + 5, stimulus.LOW)
    assert all(low[name] == 0 for name in low if "_b" in name)
    assert all(low[name] == levels[name] for name in low if "_a" in name)
    assert len(levels) == 42


def test_each_hold_drives_its_code():
    signals = stimulus.static_inputs()
    for start, stop, code, low in stimulus.static_steps():
        for middle in (start + 0.1e-6, stop - 1e-9):
            assert {name: level(points, middle) for name, points in signals.items()} == stimulus.selects(code, low)


def test_static_walk_covers_the_transitions_in_small_steps():
    walk = stimulus.STATIC_WALK.codes
    assert {(code, 0) for pair in measure.TRANSITIONS for code in pair} <= set(walk)
    assert {(0, 1), (1023, 1), (1023, 0)} <= set(walk)
    outputs = [measure.ideal(code, low, 0.65, 0.15) for code, low in walk]
    assert max(abs(np.diff(outputs))) <= 0.5 + 1e-9


def test_static_deck_runs_to_the_end_of_its_walk():
    deck = (ROOT / "benches" / "static.sp").read_text()
    assert ".tran 200n {static_end}" in deck and "static_stimulus.inc" in deck
    include = (ROOT / "benches" / "static_stimulus.inc").read_text()
    end = next(line.split("=")[1] for line in include.split("\n") if line.startswith(".param static_end="))
    assert float(end.rstrip("u")) * 1e-6 == pytest.approx(stimulus.static_steps()[-1][1])


# POWER WALK

def test_committed_power_stimulus_is_current():
    assert (ROOT / "benches" / "power_stimulus.inc").read_text() == stimulus.holds_include_text(stimulus.power_holds(),
                                                                                               "power")


def test_power_walk_starts_with_every_select_off():
    """The off state's transient runs over the walk's first state, which must hold every select at 0."""
    first = stimulus.power_holds()[0]
    assert not any(dict(first.levels).values()) and first.hold >= 3e-6


def test_power_deck_averages_each_state_after_its_edge():
    deck = (ROOT / "benches" / "power.sp").read_text()
    holds = stimulus.power_holds()
    assert ".tran 100n {power_end}" in deck and "power_stimulus.inc" in deck
    assert f"while i < {len(holds)}" in deck
    start = re.search(r"let start = i \* (\S+) \+ (\S+)", deck)
    stop = re.search(r"let stop = \(i \+ 1\) \* (\S+)", deck)
    assert float(start[1]) == float(stop[1]) == stimulus.POWER_HOLD
    assert 0.3 * stimulus.POWER_HOLD <= float(start[2]) < stimulus.POWER_HOLD
    names = [f"p_code{code}_{'low' if low else 'high'}_mw" for code, low in stimulus.POWER_CODES]
    assert all(f"let {name} = watts[{index}] * 1e3" in deck for index, name in enumerate(names))
