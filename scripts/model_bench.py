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

PORTS = ([f"seg_a{k}" for k in range(1, 16)] + [f"seg_b{k}" for k in range(1, 16)]
         + [f"bit_a{j}" for j in range(6)] + [f"bit_b{j}" for j in range(6)])

CORE_SIGNALS = (["v(out)", "v(vrefp)", "v(vrefn)", "v(refp_source)", "v(refn_source)", "i(vpos)", "i(vneg)",
                 "v(xdut.sum)"] + [f"v(xdut.xarray.{node})" for node in blocks.LADDER])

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

def core_deck(corner, holds, signals=CORE_SIGNALS, output="core.txt",
              title="firth-ladder model bench, block runs and static walk on the transistor core"):
    lines = [
        title,
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        _cell_text("buffer.spice"),
        _cell_text("firth_ladder.spice"),
        stimulus.holds_include_text(holds, "core"),
        "vsup vdd 0 {vdd}",
        "vpos refp_source 0 {vrefp}",
        "rpos refp_source vrefp 1",
        "vneg refn_source 0 {vrefn}",
        "rneg refn_source vrefn 1",
        "ibias 0 ibias {ibias}",
        "von on 0 {vdd}",
        "xdut " + " ".join(PORTS) + " vrefp vrefn ibias on out vdd 0 firth_ladder",
        "rload out 0 10k",
        "cload out 0 20p",
        ".save " + " ".join(signals),
        ".options xmu=0.3 klu",
        ".tran 200n {core_end}",
        ".control",
        "set wr_singlescale",
        "run",
        f"wrdata {output} " + " ".join(signals),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fit_core(time, signals, holds):
    """Model parameters from the core run, and the transistor levels of the static walk's high range as
    (codes, levels). The switches' leakage is fitted with the conductances and left out of the model."""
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

    parameters["r_refp"] = blocks.source_resistance(wave["v(refp_source)"], wave["v(vrefp)"], -wave["i(vpos)"])
    parameters["r_refn"] = blocks.source_resistance(wave["v(refn_source)"], wave["v(vrefn)"], -wave["i(vneg)"])

    buffered = [(at("v(xdut.sum)", stop), at("v(out)", stop))
                for hold, (_, stop) in zip(holds, times) if hold.tag == "buffer"]
    inputs, outputs = np.array(buffered).T
    parameters.update(blocks.fit_buffer(inputs, outputs, middle=0.5 * (inputs.min() + inputs.max())))

    pole = [start for hold, (start, _) in zip(holds, times) if hold.tag == "pole"]
    parameters["tau"] = measure.pole_tau(time, wave["v(out)"], pole[1], pole[1] + stimulus.STEP_HOLD - MARGIN)
    slew = [start for hold, (start, _) in zip(holds, times) if hold.tag == "slew"]
    rates = [measure.slew_rate(time, wave["v(out)"], edge, edge + stimulus.STEP_HOLD - MARGIN) for edge in slew[1:]]
    parameters["slew_rate"] = float(np.mean(rates))

    walk = [(start, stop, hold.code, hold.low) for hold, (start, stop) in zip(holds, times)
            if hold.tag == "walk" and hold.low == stimulus.HIGH]
    codes, _, levels = measure.held_levels(time, wave["v(out)"], walk, before=MARGIN).T
    return parameters, (codes, levels)


# MODEL

def model_card(parameters, vdd):
    lines = [".model dac firth_ladder"]
    values = dict(parameters, vth=vdd / 2)
    lines += [f"+ {name}={value:.12g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def _model_instance():
    return "ndut " + " ".join(PORTS) + " vrefp vrefn out 0 dac"


def static_model_deck():
    """Every code of both ranges by a DC sweep of one source that logic expressions decode into the 42 selects."""
    # ngspice's floor() lags one point behind in a DC sweep, so the decoder uses comparisons only
    lines = [
        "firth-ladder model, every code of both ranges",
        ".include model_card.inc",
        "vsup vdd 0 {vdd}",
        "vpos vrefp 0 {vrefp}",
        "vneg vrefn 0 {vrefn}",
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
        "rload out 0 10k",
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
        "vpos vrefp 0 {vrefp}",
        "vneg vrefn 0 {vrefn}",
        _model_instance(),
        "rload out 0 10k",
        "cload out 0 20p",
        ".tran 50n {sine_end} 0 50n",
        ".control",
        "pre_osdi firth_ladder.osdi",
        "set wr_singlescale",
        "run",
        f"wrdata {name}.txt v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", f"{name}.txt"


def run(corner):
    folder = pathlib.Path(corner["dir"])
    folder.mkdir(parents=True, exist_ok=True)

    holds = stimulus.core_holds()
    times = stimulus.hold_times(holds)
    run_ngspice(folder, "core.sp", core_deck(corner, holds), ["core.txt"])
    time, signals = measure.read_wave(folder / "core.txt", len(CORE_SIGNALS))
    if time[-1] < times[-1][1] - MARGIN:
        raise BenchError(f"the core run stopped at {time[-1]:g} s")
    parameters, (walk_codes, walk_levels) = fit_core(time, signals, holds)
    reference_current = max(abs(np.interp(stop - MARGIN, time, signals[CORE_SIGNALS.index(source)]))
                            for hold, (_, stop) in zip(holds, times) if hold.tag in ("buffer", "walk")
                            for source in ("i(vpos)", "i(vneg)"))

    card = f".param vdd={corner['vdd']} vrefp={corner['vrefp']} vrefn={corner['vrefn']}\n"
    (folder / "model_card.inc").write_text(card + model_card(parameters, corner["vdd"]))
    compiled = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(folder / "firth_ladder.osdi")],
                              capture_output=True, text=True, check=False)
    if compiled.returncode != 0 or not (folder / "firth_ladder.osdi").is_file():
        raise BenchError(f"openvaf failed: {compiled.stdout[-400:]} {compiled.stderr[-400:]}")

    run_ngspice(folder, "model_dc.sp", static_model_deck(), ["model_dc.txt"])
    codes, (levels,) = measure.read_wave(folder / "model_dc.txt", 1)
    if not np.array_equal(codes, np.arange(2 * measure.CODES)):
        raise BenchError("the model's DC sweep did not visit every code once")
    figures = measure.transfer_figures(levels)
    figures["match_lsb"] = measure.match_lsb(levels[:measure.CODES], walk_codes, walk_levels)

    for low in (stimulus.HIGH, stimulus.LOW):
        text, output = sine_model_deck(low)
        run_ngspice(folder, output.replace(".txt", ".sp"), text, [output])
        time, (volts,) = measure.read_wave(folder / output, 1)
        figures[f"sfdr_{'low' if low else 'high'}_db"] = measure.sfdr_db(
            time, volts, start=1 / SINE_FREQUENCY, periods=SINE_PERIODS - 1, frequency=SINE_FREQUENCY, band=SINE_BAND)
    figures["sfdr_db"] = min(figures["sfdr_high_db"], figures["sfdr_low_db"])

    figures.update({"buffer_gain": parameters["gain"], "buffer_offset_mv": parameters["offset"] * 1e3,
                    "buffer_tau_ns": parameters["tau"] * 1e9, "buffer_slew_v_per_us": parameters["slew_rate"] * 1e-6,
                    "r_refp_ohm": parameters["r_refp"], "r_refn_ohm": parameters["r_refn"],
                    "iref_max_ua": reference_current * 1e6})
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
