import math
import pathlib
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


def solve_array(values, levels):
    """Node voltages and reference currents of the conductance network for one select pattern."""
    nodes = blocks.NODES
    index = {node: position for position, node in enumerate(nodes)}
    matrix, right = np.zeros((len(nodes), len(nodes))), np.zeros(len(nodes))
    for half in stimulus.HALVES:
        node = index[blocks.target(half)]
        conductance, source = (values[f"gp_{half}"], VP) if levels[half] else (values[f"gn_{half}"], VN)
        matrix[node, node] += conductance
        right[node] += conductance * source
    matrix[0, 0] += values["g_term"]
    right[0] += values["g_term"] * VN
    for position, name in enumerate(blocks.SERIES):
        conductance = values[name]
        for a, b in ((position, position + 1), (position + 1, position)):
            matrix[a, a] += conductance
            matrix[a, b] -= conductance
    volts = dict(zip(nodes, np.linalg.solve(matrix, right)))
    volts.update(vrefp=VP, vrefn=VN)
    off_p = sum(blocks.fingers(half) for half in stimulus.HALVES if not levels[half]) + blocks.TERM_FINGERS
    off_n = sum(blocks.fingers(half) for half in stimulus.HALVES if levels[half])
    leak = values["leak_p"] * off_p + values["leak_n"] * off_n
    into_p = sum(values[f"gp_{half}"] * (VP - volts[blocks.target(half)]) for half in stimulus.HALVES if levels[half])
    into_n = sum(values[f"gn_{half}"] * (VN - volts[blocks.target(half)]) for half in stimulus.HALVES if not levels[half])
    into_n += values["g_term"] * (VN - volts["lad0"])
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


def test_source_resistance_of_a_known_drop():
    current = np.array([0.0, 5e-6, 25e-6, 12e-6])
    assert blocks.source_resistance(0.65 + 0 * current, 0.65 - 1.0 * current, current) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        blocks.source_resistance([0.65, 0.65], [0.65, 0.65], [0.0, 0.0])


def test_buffer_fit_returns_offset_gain_and_cubic():
    inputs = np.linspace(0.15, 0.65, 9)
    outputs = 0.0012 + 1.998 * inputs - 0.004 * (inputs - 0.4) ** 3
    fitted = blocks.fit_buffer(inputs, outputs, 0.4)
    assert fitted["offset"] == pytest.approx(0.0012, abs=1e-9)
    assert fitted["gain"] == pytest.approx(1.998, abs=1e-9)
    assert fitted["cubic"] == pytest.approx(-0.004, abs=1e-7)
    with pytest.raises(measure.MeasureError):
        blocks.fit_buffer(inputs[:3], outputs[:3], 0.4)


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


@pytest.mark.parametrize("first, second", [(512, 64), (64, 512)])
def test_match_takes_the_larger_difference_in_either_order(first, second):
    model = line()
    transistors = 0.002 + 1.001 * line()
    lsb = (transistors[-1] - transistors[0]) / (measure.CODES - 1)
    transistors[first] += 0.12 * lsb
    transistors[second] -= 0.05 * lsb
    assert measure.match_lsb(model, *walk_levels(transistors, walk_codes())) == pytest.approx(0.12, abs=1e-6)


def test_match_refuses_a_missing_code():
    codes = [code for code in walk_codes() if code != 511]
    with pytest.raises(measure.MeasureError, match="511"):
        measure.match_lsb(line(), *walk_levels(line(), codes))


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


# CORE STIMULUS

def test_core_run_puts_every_half_alone_on_each_reference():
    holds = [dict(hold.levels) for hold in stimulus.core_holds() if hold.tag == "array"]
    for half in stimulus.HALVES:
        assert sum(1 for levels in holds if sum(levels.values()) == 1 and levels[half]) == 1
        assert sum(1 for levels in holds if sum(levels.values()) == len(stimulus.HALVES) - 1 and not levels[half]) == 1


def test_core_run_ends_with_the_static_walk():
    walk = [(hold.code, hold.low) for hold in stimulus.core_holds() if hold.tag == "walk"]
    assert tuple(walk) == stimulus.STATIC_WALK.codes


# MODEL

def test_model_shows_the_switch_bow(tmp_path):
    """The compiled model, with every half 0.08 % stronger to vrefp, bows by delta x (1 - x) 1024 at mid-scale
    in the high range."""
    delta = 0.0008
    parameters = {}
    for half in stimulus.HALVES:
        nominal = 6.25e-6 if half.startswith("seg_") else 3.125e-6
        parameters[f"gp_{half}"], parameters[f"gn_{half}"] = nominal * (1 + delta), nominal
    parameters.update({name: 12.5e-6 for name in blocks.SERIES}, g_term=6.25e-6, r_refp=1e-3, r_refn=1e-3)
    parameters.update(offset=0.0, gain=2.0, cubic=0.0, vmid=0.4, tau=100e-9, slew_rate=2e6)
    (tmp_path / "model_card.inc").write_text(".param vdd=1.8 vrefp=0.65 vrefn=0.15\n"
                                             + model_bench.model_card(parameters, 1.8))
    subprocess.run(["openvaf", str(model_bench.MODEL_SOURCE), "-o", str(tmp_path / "firth_ladder.osdi")],
                   check=True, capture_output=True)
    model_bench.run_ngspice(tmp_path, "model_dc.sp", model_bench.static_model_deck(), ["model_dc.txt"])
    codes, (levels,) = measure.read_wave(tmp_path / "model_dc.txt", 1)
    inl = measure.endpoint_inl(levels[:measure.CODES])
    assert inl[512] == pytest.approx(delta * 0.25 * measure.CODES, rel=0.05)
    # In the low range only the A half of an active unit goes to vrefp, which halves the bow in that range's LSB
    low = measure.endpoint_inl(levels[measure.CODES:])
    assert low[512] == pytest.approx(0.5 * inl[512], rel=0.05)


# LONG SWEEP

def test_sweep_figures_of_a_known_transfer():
    high, low = line(), line(high=0.8)
    lsb = (high[-1] - high[0]) / (measure.CODES - 1)
    high[640:] += 0.3 * lsb
    high[-1] -= 0.3 * lsb
    figures = sweep_bench.sweep_figures(np.concatenate([high, low]))
    assert figures["dnl_high_lsb"] == pytest.approx(0.3, abs=0.01)
    assert figures["span_ratio"] == pytest.approx(0.5, abs=1e-3)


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
