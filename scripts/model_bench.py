"""Model bench of firth-ladder, run by signoff once for each corner and sample in the project's root:
`python3 -m scripts.model_bench`. Everything it writes stays in $SIGNOFF_DIR."""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np

from . import blocks, measure, stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "firth_ladder.va"

# Every level is read 10 ns before its hold ends, because the last point of a run may fall just short of its end
MARGIN = 10e-9

SINE_FREQUENCY = 1e3
SINE_UPDATES = 200         # 200 kS/s
SINE_PERIODS = 3           # the first one settles, the other two are analysed
SINE_BAND = 100e3          # up to half the update rate

WAKE_TOLERANCE = 0.5       # LSB, as in the wake-up row
WAKE_SWING = 0.5           # V, the least that a wake-up into full scale moves

LOAD_OHMS = 10e3

# The held resistance is read from a current into the pin over the middle of the off hold. The pin is back at its
# off level a microsecond before the wake-up, so the wake-up starts from where it did without the probe.
PROBE_CURRENT = 100e-6     # about 20 mV across the output switch
PROBE_START = 1e-6         # from the start of the off hold
PROBE_STOP = 2e-6

PORTS = ([f"seg_a{k}" for k in range(1, 16)] + [f"seg_b{k}" for k in range(1, 16)]
         + [f"bit_a{j}" for j in range(6)] + [f"bit_b{j}" for j in range(6)])

CORE_SIGNALS = (["v(out)", "v(vrefp)", "v(vrefn)", "i(vpos)", "i(vneg)", "v(xdut.sum)"]
                + [f"v(xdut.xarray.{node})" for node in blocks.LADDER])

# Truncation tolerance of the core run's holds that are read settled, and ngspice's default for the others
SETTLED_TAGS = ("array", "walk")
SETTLED_TRTOL = 20
DEFAULT_TRTOL = 7

# Every deck feeds each reference through 1 Ohm, the largest source resistance that the IP allows
REFERENCES = ["vpos refp_source 0 {vrefp}", "rpos refp_source vrefp 1",
              "vneg refn_source 0 {vrefn}", "rneg refn_source vrefn 1"]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    pass


def environment():
    try:
        corner = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "corner")}
        corner.update({name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vdd", "vrefp", "vrefn", "ibias")})
    except (KeyError, ValueError) as error:
        raise BenchError(f"the corner is not in the environment: {error}") from None
    return corner


def _cell_text(name):
    """A project subcircuit file without its .include lines, whose cells come from signoff's netlist."""
    lines = (ROOT / "spice" / name).read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def run_ngspice(folder, deck_name, text, outputs):
    (folder / deck_name).write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / (deck_name.rsplit(".", 1)[0] + ".log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment, check=False)
    errors = [line for line in log.read_text(errors="replace").splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck_name} (exit {result.returncode}): {errors[:3]}; see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"ngspice wrote no {output} for {deck_name}; see {log}")


# TRANSISTOR CORE

def transient_commands(holds):
    """Control lines that run the core transient: the holds that are read settled (the array patterns and the walk)
    at a looser truncation tolerance, and the buffer's steps and wake-up at ngspice's default, because the fitted
    slew rate moved by 4 % under the looser one."""
    tolerances = [SETTLED_TRTOL if hold.tag in SETTLED_TAGS else DEFAULT_TRTOL for hold in holds]
    if set(tolerances) == {DEFAULT_TRTOL}:
        return ["run"]
    commands, start = [f"option trtol={tolerances[0]}"], "run"
    for (begin, _), before, after in zip(stimulus.hold_times(holds)[1:], tolerances, tolerances[1:]):
        if after != before:
            commands += [f"stop when time > {begin * 1e9:.3f}n", start, "delete all", f"option trtol={after}"]
            start = "resume"
    return commands + [start]


def probe_lines(holds):
    """Current source of the hold probe into the pin, for a run with an off hold."""
    starts = [start for hold, (start, _) in zip(holds, stimulus.hold_times(holds)) if hold.tag == "off"]
    if not starts:
        return []
    edge = stimulus.SELECT_EDGE
    begin, end = starts[0] + PROBE_START, starts[0] + PROBE_STOP
    points = [(0.0, 0.0), (begin, 0.0), (begin + edge, PROBE_CURRENT), (end, PROBE_CURRENT), (end + edge, 0.0)]
    words = " ".join(f"{time * 1e9:.3f}n {current:g}" for time, current in points)
    return [f"iprobe 0 out pwl({words})"]


def core_deck(corner, holds, signals=CORE_SIGNALS, output="core.txt",
              title="firth-ladder model bench, block runs and static walk on the transistor core"):
    lines = [
        title,
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        _cell_text("buffer.spice"),
        _cell_text("firth_ladder.spice"),
        stimulus.holds_include_text(holds, "core"),
        stimulus.on_include_text(holds),
        "vsup vdd 0 {vdd}",
        *REFERENCES,
        "ibias 0 ibias {ibias}",
        "vhiz hiz 0 0",
        "xdut " + " ".join(PORTS) + " vrefp vrefn ibias on hiz out vdd 0 firth_ladder",
        f"rload out 0 {LOAD_OHMS:g}",
        "cload out 0 20p",
        *probe_lines(holds),
        ".save " + " ".join(signals),
        # The operating point needs gmin stepping, so the plain Newton attempt is skipped
        ".options xmu=0.3 klu noopiter",
        ".tran 200n {core_end}",
        ".control",
        "set wr_singlescale",
        *transient_commands(holds),
        f"wrdata {output} " + " ".join(signals),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def held_rows(time, volts, holds, tag):
    """Rows of (code, low, level) of the holds with a tag, read MARGIN before each ends."""
    steps = [(start, stop, hold.code, hold.low) for hold, (start, stop) in zip(holds, stimulus.hold_times(holds))
             if hold.tag == tag]
    if not steps:
        raise BenchError(f"the run has no {tag} holds")
    return measure.held_levels(time, volts, steps, before=MARGIN)


def buffer_steps(time, volts, holds, lsb):
    """The output's small step (pole), full-scale steps (slew), level with on low (off) and wake-up (wake): the
    pole's tau and swing, the mean slope and swing of the slew steps after the first, the off level, the levels
    just before and at the end of the hold probe, and the time from on's rise to within WAKE_TOLERANCE of the level
    at the end of the wake-up hold, with that level."""
    spans = {}
    for hold, (start, stop) in zip(holds, stimulus.hold_times(holds)):
        spans.setdefault(hold.tag, []).append((start, stop - MARGIN))
    if len(spans.get("pole", ())) != 2 or len(spans.get("slew", ())) < 2 or "off" not in spans or "wake" not in spans:
        raise BenchError("the run lacks its pole, slew, off or wake-up holds")

    def level(moment):
        return float(np.interp(moment, time, volts))

    (pole_start, pole_stop), (off_start, off_stop), (wake_start, wake_stop) = (
        spans["pole"][1], spans["off"][0], spans["wake"][0])
    slews = spans["slew"][1:]
    return {
        "pole_tau": measure.pole_tau(time, volts, pole_start, pole_stop),
        "pole_swing": level(pole_stop) - level(pole_start),
        "slope": float(np.mean([measure.slew_rate(time, volts, start, stop) for start, stop in slews])),
        "slew_swing": float(np.mean([abs(level(stop) - level(start)) for start, stop in slews])),
        "off_level": level(off_stop),
        "probe_base": level(off_start + PROBE_START - MARGIN),
        "probe_level": level(off_start + PROBE_STOP - MARGIN),
        "wake": measure.settle_time(time, volts, wake_start, WAKE_TOLERANCE * lsb, WAKE_SWING, end=wake_stop),
        "wake_level": level(wake_stop),
    }


def fit_core(time, signals, holds, lsb):
    """Model parameters from the core run, the transistor levels of its walk as rows of (code, low, level), and the
    core's own figures. The switches' leakage is fitted with the conductances and left out of the model."""
    wave = dict(zip(CORE_SIGNALS, signals))
    times = stimulus.hold_times(holds)

    def at(signal, stop):
        return float(np.interp(stop - MARGIN, time, wave[signal]))

    patterns = []
    for hold, (start, stop) in zip(holds, times):
        if hold.tag != "array":
            continue
        volts = {"vrefp": at("v(vrefp)", stop), "vrefn": at("v(vrefn)", stop), "sum": at("v(xdut.sum)", stop)}
        volts.update({node: at(f"v(xdut.xarray.{node})", stop) for node in blocks.LADDER})
        currents = {"vrefp": -at("i(vpos)", stop), "vrefn": -at("i(vneg)", stop)}
        patterns.append((dict(hold.levels), volts, currents))
    parameters = blocks.fit_array(patterns)
    for name in ("leak_p", "leak_n"):
        parameters.pop(name)

    # The walk's levels in both ranges give the buffer's static transfer
    walk = held_rows(time, wave["v(out)"], holds, "walk")
    inputs = held_rows(time, wave["v(xdut.sum)"], holds, "walk")[:, 2]
    buffer, residual = blocks.fit_buffer(inputs, walk[:, 2], 0.5 * (inputs.min() + inputs.max()), lsb)
    parameters.update(buffer)

    steps = buffer_steps(time, wave["v(out)"], holds, lsb)
    parameters.update(blocks.fit_dynamics(steps["pole_tau"], steps["pole_swing"], steps["slope"], steps["slew_swing"]))
    # The model sleeps at 0 V, because r_hold and the load both go to vss
    parameters["t_wake"] = blocks.fit_wake(steps["wake"], steps["wake_level"], WAKE_TOLERANCE * lsb,
                                           parameters["tau"], parameters["slew_rate"])
    parameters["r_hold"] = blocks.fit_hold(steps["probe_base"], steps["probe_level"], PROBE_CURRENT, LOAD_OHMS)
    figures = {"buffer_residual_lsb": residual, "buffer_tau_ns": steps["pole_tau"] * 1e9,
               "buffer_slew_v_per_us": steps["slope"] * 1e-6, "off_level_mv": steps["off_level"] * 1e3,
               "wake_us": steps["wake"] * 1e6, "hold_ohm": parameters["r_hold"]}
    return parameters, walk, figures


# MODEL

def model_card(parameters, vdd):
    lines = [".model dac firth_ladder"]
    values = dict(parameters, vth=vdd / 2)
    lines += [f"+ {name}={value:.12g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def _model_instance():
    return "ndut " + " ".join(PORTS) + " vrefp vrefn on hiz out 0 dac"


def static_model_deck():
    """Every code of both ranges by a DC sweep of one source that logic expressions decode into the 42 selects."""
    # ngspice's floor() lags one point behind in a DC sweep, so the decoder uses comparisons only
    lines = [
        "firth-ladder model, every code of both ranges",
        ".include model_card.inc",
        "vsup vdd 0 {vdd}",
        *REFERENCES,
        "von on 0 {vdd}",
        "vhiz hiz 0 0",
        "vcode code 0 0",
        f"blow low 0 v=(v(code) > {measure.CODES - 0.5} ? 1 : 0)",
        f"bwithin within 0 v=v(code) - {measure.CODES}*v(low)",
    ]
    for segment in range(1, 16):
        lines.append(f"bseg_a{segment} seg_a{segment} 0 v={{vdd}}*(v(within) > {measure.SEGMENT * segment - 0.5} ? 1 : 0)")
        lines.append(f"bseg_b{segment} seg_b{segment} 0 v=v(seg_a{segment})*(1 - v(low))")
    segments = " + ".join(f"v(seg_a{segment})" for segment in range(1, 16))
    lines.append(f"brest6 rest6 0 v=v(within) - {measure.SEGMENT}*({segments})/{{vdd}}")
    for bit in reversed(range(6)):
        lines.append(f"bbit_a{bit} bit_a{bit} 0 v={{vdd}}*(v(rest{bit + 1}) > {2**bit - 0.5} ? 1 : 0)")
        lines.append(f"bbit_b{bit} bit_b{bit} 0 v=v(bit_a{bit})*(1 - v(low))")
        lines.append(f"brest{bit} rest{bit} 0 v=v(rest{bit + 1}) - {2**bit}*v(bit_a{bit})/{{vdd}}")
    lines += [
        _model_instance(),
        f"rload out 0 {LOAD_OHMS:g}",
        ".control",
        "pre_osdi firth_ladder.osdi",
        f"dc vcode 0 {2 * measure.CODES - 1} 1",
        "wrdata model_dc.txt v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sine_codes():
    samples = np.arange(SINE_UPDATES * SINE_PERIODS)
    half = (measure.CODES - 1) / 2
    return np.rint(half + half * np.sin(2 * math.pi * samples / SINE_UPDATES)).astype(int)


def sine_model_deck(low):
    holds = [stimulus.code_hold("sine", int(code), low, 1 / (SINE_FREQUENCY * SINE_UPDATES)) for code in sine_codes()]
    name = "sine_low" if low else "sine_high"
    lines = [
        f"firth-ladder model, 1 kHz sine at 200 kS/s, {'low' if low else 'high'} range",
        ".include model_card.inc",
        stimulus.holds_include_text(holds, "sine"),
        "vsup vdd 0 {vdd}",
        *REFERENCES,
        "von on 0 {vdd}",
        "vhiz hiz 0 0",
        _model_instance(),
        f"rload out 0 {LOAD_OHMS:g}",
        "cload out 0 20p",
        # A 100 ns largest step gives the SFDR of a 50 ns one to five digits in under half the time
        ".tran 50n {sine_end} 0 100n",
        ".control",
        "pre_osdi firth_ladder.osdi",
        "set wr_singlescale",
        "run",
        f"wrdata {name}.txt v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", f"{name}.txt"


def step_holds():
    """The core run's pole, slew, off and wake-up holds, in their order."""
    return [hold for hold in stimulus.core_holds() if hold.tag in ("pole", "slew", "off", "wake")]


def step_model_deck(holds):
    lines = [
        "firth-ladder model, the buffer steps and the wake-up of the core run",
        ".include model_card.inc",
        stimulus.holds_include_text(holds, "steps"),
        stimulus.on_include_text(holds),
        "vsup vdd 0 {vdd}",
        *REFERENCES,
        "vhiz hiz 0 0",
        _model_instance(),
        f"rload out 0 {LOAD_OHMS:g}",
        "cload out 0 20p",
        *probe_lines(holds),
        ".tran 2n {steps_end} 0 2n",
        ".control",
        "pre_osdi firth_ladder.osdi",
        "set wr_singlescale",
        "run",
        "wrdata model_steps.txt v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# SPECTRUM

def _grid(start, periods, frequency, points_per_period):
    return start + np.arange(periods * points_per_period) / (frequency * points_per_period)


def _orders(samples, periods, frequency, band):
    """Complex amplitudes of the fundamental and every harmonic up to band (Hz) of whole periods on the grid."""
    orders = int(band / frequency)
    if orders < 2 or 2 * orders * periods >= len(samples):
        raise measure.MeasureError(f"a band of {band:g} Hz holds no harmonic at {len(samples) // periods} points a period")
    return np.fft.rfft(samples)[periods * np.arange(1, orders + 1)]


def harmonics(time, volts, start, periods, frequency, band, points_per_period=4000):
    """Complex amplitudes of the fundamental and of every harmonic up to band (Hz), over whole periods from start."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    stop = start + periods / frequency
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise measure.MeasureError(f"the window {start:g} to {stop:g} s lies outside the wave")
    grid = _grid(start, periods, frequency, points_per_period)
    return _orders(np.interp(grid, time, volts), periods, frequency, band)


def held_samples(levels, update, start, periods, frequency, points_per_period=4000):
    """A zero-order hold that takes levels[k] from k * update on, sampled on the spectrum's grid."""
    grid = _grid(start, periods, frequency, points_per_period)
    # Rounding first puts a sample that lies on an update edge after it, whatever the floating-point error
    index = np.floor(np.round(grid / update, 6)).astype(int)
    if index[0] < 0 or index[-1] >= len(levels):
        raise measure.MeasureError(f"{len(levels)} held levels do not cover the window")
    return np.asarray(levels, float)[index]


def sfdr_added_db(time, volts, ideal_levels, update, start, periods, frequency, band):
    """The fundamental against the largest harmonic that a wave adds to ideal held levels, and that harmonic's
    order. Each harmonic of the ideal hold is first scaled by the fundamental's gain and delayed by its phase, so
    that the codes' own quantization spurs cancel."""
    measured = harmonics(time, volts, start, periods, frequency, band)
    ideal = _orders(held_samples(ideal_levels, update, start, periods, frequency), periods, frequency, band)
    if abs(ideal[0]) == 0 or not np.all(np.isfinite(measured)):
        raise measure.MeasureError("ideal levels without a fundamental, or a wave with a value that is not a number")
    response = measured[0] / ideal[0]
    if abs(response) < 1e-3:
        raise measure.MeasureError(f"the wave carries {abs(response):.2g} of the ideal fundamental")
    orders = np.arange(1, len(measured) + 1)
    added = np.abs(measured - abs(response) * np.exp(1j * np.angle(response) * orders) * ideal)[1:]
    worst = int(np.argmax(added))
    return float(20 * np.log10(abs(measured[0]) / added[worst])), int(orders[worst + 1])


def ideal_sfdr_db(vrefp=0.65, vrefn=0.15):
    """SFDR and largest spur's order of the ideal held codes of the specified sine, high range."""
    update = 1 / (SINE_FREQUENCY * SINE_UPDATES)
    samples = held_samples(measure.ideal(sine_codes(), stimulus.HIGH, vrefp, vrefn), update, 1 / SINE_FREQUENCY,
                           SINE_PERIODS - 1, SINE_FREQUENCY)
    amplitudes = np.abs(_orders(samples, SINE_PERIODS - 1, SINE_FREQUENCY, SINE_BAND))
    worst = int(np.argmax(amplitudes[1:])) + 1
    return float(20 * np.log10(amplitudes[0] / amplitudes[worst])), worst + 1


def range_figures(name, high, low):
    """Figures of both ranges and the worse of the two, which is the lower."""
    return {f"{name}_high_db": high, f"{name}_low_db": low, f"{name}_db": min(high, low)}


# AGREEMENT WITH THE CORE

def span_ratio(levels):
    """Low-range span over high-range span from rows of (code, low, level), each span from code 0 to code 1023."""
    found = {(int(code), int(low)): level for code, low, level in levels}
    ends = [(0, stimulus.HIGH), (measure.CODES - 1, stimulus.HIGH), (0, stimulus.LOW), (measure.CODES - 1, stimulus.LOW)]
    if missing := [end for end in ends if end not in found]:
        raise measure.MeasureError(f"no level at code and range {missing}")
    values = [found[end] for end in ends]
    if not np.all(np.isfinite(values)) or values[1] <= values[0]:
        raise measure.MeasureError("the high range's ends are not finite or do not rise")
    return float((values[3] - values[2]) / (values[1] - values[0]))


def agreement(model_levels, walk, lsb):
    """The model's transfer (2048 levels) against the core's walk: endpoint-fit INL difference in the high range,
    the span ratios and their difference, and the largest level difference in LSB."""
    model_levels = np.asarray(model_levels, float)
    if model_levels.shape != (2 * measure.CODES,):
        raise measure.MeasureError(f"{model_levels.size} model levels, where both ranges need {2 * measure.CODES}")
    codes, lows = walk[:, 0].astype(int), walk[:, 1].astype(int)
    high = lows == stimulus.HIGH
    figures = {"match_lsb": measure.match_lsb(model_levels[:measure.CODES], codes[high], walk[high, 2])}
    model_rows = np.column_stack([np.arange(2 * measure.CODES) % measure.CODES,
                                  np.arange(2 * measure.CODES) // measure.CODES, model_levels])
    figures["span_ratio_core"] = span_ratio(walk)
    figures["span_ratio_model"] = span_ratio(model_rows)
    figures["span_ratio_error"] = figures["span_ratio_model"] - figures["span_ratio_core"]
    errors = np.abs(model_levels[codes + lows * measure.CODES] - walk[:, 2]) / lsb
    figures["level_error_lsb"] = float(np.max(errors))
    figures["level_error_code"] = int(codes[np.argmax(errors)])
    figures["level_error_low"] = int(lows[np.argmax(errors)])
    return figures


def write_card(folder, parameters, corner):
    """The model card of fitted parameters at a corner, with the corner's supply and references."""
    card = f".param vdd={corner['vdd']} vrefp={corner['vrefp']} vrefn={corner['vrefn']}\n"
    (folder / "model_card.inc").write_text(card + model_card(parameters, corner["vdd"]))


def write_model(folder, parameters, corner):
    """The model card of fitted parameters at a corner, and the model compiled beside it."""
    write_card(folder, parameters, corner)
    compiled = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(folder / "firth_ladder.osdi")],
                              capture_output=True, text=True, check=False)
    if compiled.returncode != 0 or not (folder / "firth_ladder.osdi").is_file():
        raise BenchError(f"openvaf failed: {compiled.stdout[-400:]} {compiled.stderr[-400:]}")


def model_transfer(folder):
    """The compiled model's 2048 levels, high range first, by the DC sweep of its card."""
    run_ngspice(folder, "model_dc.sp", static_model_deck(), ["model_dc.txt"])
    codes, (levels,) = measure.read_wave(folder / "model_dc.txt", 1)
    if not np.array_equal(codes, np.arange(2 * measure.CODES)):
        raise BenchError("the model's DC sweep did not visit every code once")
    return levels


def run(corner):
    folder = pathlib.Path(corner["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    lsb = measure.lsb_high(corner["vrefp"], corner["vrefn"])

    holds = stimulus.core_holds()
    times = stimulus.hold_times(holds)
    run_ngspice(folder, "core.sp", core_deck(corner, holds), ["core.txt"])
    time, signals = measure.read_wave(folder / "core.txt", len(CORE_SIGNALS))
    if time[-1] < times[-1][1] - MARGIN:
        raise BenchError(f"the core run stopped at {time[-1]:g} s")
    parameters, walk, core_figures = fit_core(time, signals, holds, lsb)
    reference_current = max(np.max(np.abs(held_rows(time, signals[CORE_SIGNALS.index(source)], holds, "walk")[:, 2]))
                            for source in ("i(vpos)", "i(vneg)"))

    write_model(folder, parameters, corner)
    levels = model_transfer(folder)
    figures = measure.transfer_figures(levels)
    figures.update(agreement(levels, walk, lsb))

    # SINE
    sfdr, added = {}, {}
    update = 1 / (SINE_FREQUENCY * SINE_UPDATES)
    window = {"start": 1 / SINE_FREQUENCY, "periods": SINE_PERIODS - 1, "frequency": SINE_FREQUENCY, "band": SINE_BAND}
    for low in (stimulus.HIGH, stimulus.LOW):
        text, output = sine_model_deck(low)
        run_ngspice(folder, output.replace(".txt", ".sp"), text, [output])
        time, (volts,) = measure.read_wave(folder / output, 1)
        sfdr[low] = measure.sfdr_db(time, volts, **window)
        ideal_levels = measure.ideal(sine_codes(), low, corner["vrefp"], corner["vrefn"])
        added[low], _ = sfdr_added_db(time, volts, ideal_levels, update, **window)
    figures.update(range_figures("sfdr", sfdr[stimulus.HIGH], sfdr[stimulus.LOW]))
    figures.update(range_figures("sfdr_added", added[stimulus.HIGH], added[stimulus.LOW]))

    # STEPS AND WAKE-UP
    holds = step_holds()
    run_ngspice(folder, "model_steps.sp", step_model_deck(holds), ["model_steps.txt"])
    time, (volts,) = measure.read_wave(folder / "model_steps.txt", 1)
    steps = buffer_steps(time, volts, holds, lsb)

    figures.update(core_figures)
    figures.update({"model_tau_ns": steps["pole_tau"] * 1e9, "model_slew_v_per_us": steps["slope"] * 1e-6,
                    "model_wake_us": steps["wake"] * 1e6, "model_off_level_mv": steps["off_level"] * 1e3,
                    "model_hold_ohm": blocks.fit_hold(steps["probe_base"], steps["probe_level"], PROBE_CURRENT,
                                                      LOAD_OHMS)})
    figures["tau_error_pct"] = (figures["model_tau_ns"] / figures["buffer_tau_ns"] - 1) * 100
    figures["slew_error_pct"] = (figures["model_slew_v_per_us"] / figures["buffer_slew_v_per_us"] - 1) * 100
    figures["hold_error_pct"] = (figures["model_hold_ohm"] / figures["hold_ohm"] - 1) * 100
    figures.update({
        "buffer_gain": parameters["gain"], "buffer_offset_mv": parameters["offset"] * 1e3,
        "card_tau_ns": parameters["tau"] * 1e9, "card_slew_v_per_us": parameters["slew_rate"] * 1e-6,
        "card_wake_us": parameters["t_wake"] * 1e6, "iref_max_ua": reference_current * 1e6})
    return figures


def command(name, bench):
    """Runs a command bench at signoff's corner and prints its figures; a failure prints why and returns 1."""
    try:
        figures = bench(environment())
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(command("model bench", run))
