"""Datasheet plots from the run folders of the settle, stability, noise and model benches. Run in the project's root as
`python3 -m scripts.plots --run "signoff sim at COMMIT"`."""

import argparse
import dataclasses
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, stimulus  # noqa: E402
from .measure import MeasureError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/firth_ladder.toml"
BUILD = ROOT / "build/signoff"
DOC = ROOT / "doc"
GENERATOR = "scripts/plots.py"

SIZE = (6.0, 3.5)
DPI = 100
CORNER_COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red", "fs_hot": "tab:purple"}
LEVEL_COLOURS = {"0v3": "tab:blue", "0v8": "tab:orange", "1v3": "tab:green"}

STEP_CORNERS = ("tt", "slow_cold", "fast_hot")
LEVELS = ("0v3", "0v8", "1v3")
LOOP_COLUMNS = ("frequency",) + tuple(f"{kind}_{level}" for level in LEVELS for kind in ("gain", "phase"))
NOISE_FREQUENCY = 10e3

# Words for the cells in the header comments of signoff's cells.spice
CELL_WORDS = {"opamp": "buffer", "dac_array": "array"}


# READING

def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name, checked against the header."""
    path = pathlib.Path(path)
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if header != list(columns):
                raise MeasureError(f"{path}: columns {header}, expected {list(columns)}")
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(columns):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, for {len(columns)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {columns[0]} does not rise from row to row")
    return dict(zip(columns, data.T))


def netlist_source(path):
    """'schematic buffer, extracted array' and the like, from the cell comments of a run's cells.spice."""
    words = {}
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    for line in lines:
        if match := re.fullmatch(r"\* (\w+)(, extracted by \w+)?", line.strip()):
            if match[1] in CELL_WORDS:
                words[match[1]] = ("extracted " if match[2] else "schematic ") + CELL_WORDS[match[1]]
    if not words:
        raise MeasureError(f"{path}: names none of the cells {', '.join(CELL_WORDS)}")
    return ", ".join(words[cell] for cell in CELL_WORDS if cell in words)


def load_config(path=CONFIG):
    """Corners by name and spec rows by name, from the configuration and the files that it includes (paths from the
    project's root, as signoff reads them)."""
    corners, specs, pending = {}, {}, [pathlib.Path(path)]
    while pending:
        name = pending.pop()
        try:
            with open(name, "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasureError(f"{name}: {error}") from None
        if "include" in table:
            includes = table["include"] if isinstance(table["include"], list) else [table["include"]]
            pending += [ROOT / include for include in includes]
        corners.update({corner["name"]: corner for corner in table.get("corner", [])})
        specs.update({spec["name"]: spec for spec in table.get("spec", [])})
    return corners, specs


@dataclasses.dataclass
class Runs:
    """The run folders of one configuration, and the words that every plot cites."""
    build: pathlib.Path
    label: str
    corners: dict
    specs: dict
    config_name: str = CONFIG.stem

    def folder(self, bench, corner):
        folder = self.build / f"{self.config_name}.sim.{bench}" / "spec" / bench / corner
        deck = folder / "run.sp"
        try:
            first = deck.read_text().splitlines()[0]
        except (OSError, IndexError) as error:
            raise MeasureError(f"no run of bench {bench} at {corner}: {error}") from None
        if corner not in self.corners:
            raise MeasureError(f"no corner {corner} in the configuration")
        expected = self.corners[corner]
        match = re.match(r"\* run at (\w+), (\S+) V, (\S+) C", first)
        try:
            same = match and (match[1], float(match[2]), float(match[3])) == (
                expected["process"], float(expected["vdd"]), float(expected["temp"]))
        except (KeyError, ValueError):
            same = False
        if not same:
            raise MeasureError(f"{deck}: begins '{first}', not a run at {corner}")
        return folder

    def command_folder(self, bench, corner, sample):
        """Run folder of a command bench at one corner and mismatch sample, checked against signoff's header."""
        folder = self.build / f"{self.config_name}.sim.{bench}" / "spec" / bench / f"{corner}_sample_{sample}"
        try:
            first = (folder / "header.spice").read_text().splitlines()[0]
        except (OSError, IndexError) as error:
            raise MeasureError(f"no run of bench {bench} at {corner} sample {sample}: {error}") from None
        if first.strip() != f"* {corner} sample {sample}":
            raise MeasureError(f"{folder / 'header.spice'}: begins '{first}', not {corner} sample {sample}")
        return folder

    def source(self, bench, corner):
        return netlist_source(self.folder(bench, corner) / "cells.spice")

    def footnote(self, bench, corners):
        return f"{GENERATOR}, bench {bench} at {', '.join(corners)}, {self.label}"

    def param(self, corner, name):
        try:
            return float(self.corners[corner]["params"][name])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"corner {corner} has no parameter {name}") from None

    def limit(self, row, key):
        try:
            return float(self.specs[row][key])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"spec row {row} has no {key}") from None


# FIGURES

def crossover(frequency, gain_db, phase_deg):
    """Frequency of the first fall of the loop gain through 0 dB, and the phase margin there, both interpolated in
    log frequency."""
    falling = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if len(falling) == 0:
        raise MeasureError("the loop gain never falls through 0 dB")
    index = falling[0]
    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_f = np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index])
    phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
    return 10**log_f, 180.0 + phase


def density_at(frequency, density, target):
    """Density at one frequency, interpolated on log scales."""
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the spectrum, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return 10 ** np.interp(np.log10(target), np.log10(frequency), np.log10(density))


# PLOTS

def _figure(rows, title, footnote, sharex=True):
    figure, axes = plt.subplots(*rows, figsize=SIZE, dpi=DPI, sharex=sharex, squeeze=False)
    figure.suptitle(title, fontsize=9)
    figure.text(0.01, 0.01, footnote, fontsize=6, color="0.35")
    for axis in axes.flat:
        axis.grid(True, color="0.88", linewidth=0.6)
        axis.tick_params(labelsize=7)
    return figure, axes


def step_response(runs):
    held = stimulus.steps(stimulus.SETTLE_WALK)
    edges = {"rise": held[1], "fall": held[2]}
    waves = {}
    for corner in STEP_CORNERS:
        folder = runs.folder("settle", corner)
        wave = read_table(folder / "settle_plot.txt", ("time", "out"))
        figures = measure.read_figures(folder / "post.log")
        lsb = measure.lsb_high(runs.param(corner, "vrefp"), runs.param(corner, "vrefn"))
        for name, (start, stop, _, _) in edges.items():
            if not wave["time"][0] < start - 0.2e-6 or not stop - 10e-9 <= wave["time"][-1] + 1e-12:
                raise MeasureError(f"{folder / 'settle_plot.txt'}: does not cover {start:g} to {stop:g} s")
            if f"t_{name}_us" not in figures:
                raise MeasureError(f"{folder / 'post.log'}: no figure t_{name}_us")
        waves[corner] = (wave, figures, lsb)
    source = runs.source("settle", STEP_CORNERS[0])

    figure, axes = _figure((2, 2), f"Full-scale step, high range, 10 kOhm || 20 pF ({source})",
                           runs.footnote("settle", STEP_CORNERS), sharex="col")
    for column, (name, (start, stop, code, _)) in enumerate(edges.items()):
        top, bottom = axes[0, column], axes[1, column]
        for corner, (wave, figures, lsb) in waves.items():
            time = wave["time"]
            window = (time >= start - 0.2e-6) & (time <= stop - 10e-9)
            final = np.interp(stop - 10e-9, time, wave["out"])
            label = f"{corner}, {figures[f't_{name}_us']:.2f} us"
            colour = CORNER_COLOURS.get(corner)
            top.plot((time[window] - start) * 1e6, wave["out"][window], color=colour, linewidth=1, label=label)
            bottom.plot((time[window] - start) * 1e6, (wave["out"][window] - final) / lsb, color=colour,
                        linewidth=1)
        bottom.axhspan(-0.5, 0.5, color="0.85", zorder=0, label="0.5 LSB band")
        top.set_title(f"code {'0 to 1023' if name == 'rise' else '1023 to 0'}", fontsize=8)
        top.legend(fontsize=6, loc="center right", title="settled to 0.5 LSB", title_fontsize=6)
        bottom.legend(fontsize=6, loc="upper right")
        bottom.set_ylim(-3, 3)
        bottom.set_xlim(-0.2, 2.0)
        bottom.set_xlabel("time from the update edge (us)", fontsize=7)
    axes[0, 0].set_ylabel("output (V)", fontsize=7)
    axes[1, 0].set_ylabel("error (LSB)", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def loop_gain(runs):
    folder = runs.folder("stability", "tt")
    data = read_table(folder / "loop_gain.txt", LOOP_COLUMNS)
    margins = {level: crossover(data["frequency"], data[f"gain_{level}"], data[f"phase_{level}"]) for level in LEVELS}
    source = runs.source("stability", "tt")

    figure, axes = _figure((2, 1), f"Buffer loop gain at gain 2, 10 kOhm || 20 pF, tt ({source})",
                           runs.footnote("stability", ["tt"]))
    magnitude, phase = axes[:, 0]
    frequency = data["frequency"]
    for level, (fc, margin) in margins.items():
        colour = LEVEL_COLOURS[level]
        volts = level.replace("v", ".")
        label = f"{volts} V out: crossover {fc / 1e6:.2f} MHz, phase margin {margin:.1f} deg"
        magnitude.semilogx(frequency, data[f"gain_{level}"], color=colour, linewidth=1, label=label)
        phase.semilogx(frequency, data[f"phase_{level}"], color=colour, linewidth=1)
        magnitude.plot([fc], [0], "o", color=colour, markersize=3)
        phase.plot([fc, fc], [-180, margin - 180], color=colour, linewidth=1.5, alpha=0.6)
        phase.plot([fc], [margin - 180], "o", color=colour, markersize=3)
    magnitude.axhline(0, color="0.4", linewidth=0.7)
    phase.axhline(-180, color="0.4", linewidth=0.7)
    magnitude.set_ylim(-60, 100)
    magnitude.set_ylabel("loop gain (dB)", fontsize=7)
    magnitude.legend(fontsize=6, loc="lower left")
    phase.set_ylim(-270, 0)
    phase.set_yticks(np.arange(-270, 1, 45))
    phase.set_ylabel("phase (deg)", fontsize=7)
    phase.set_xlim(10, 1e8)
    phase.set_xlabel("frequency (Hz)", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def noise_spectrum(runs):
    folder = runs.folder("noise", "tt")
    data = read_table(folder / "noise_spectrum.txt", ("frequency", "onoise_spectrum"))
    frequency, density = data["frequency"], data["onoise_spectrum"] * 1e9
    if np.any(density <= 0):
        raise MeasureError(f"{folder / 'noise_spectrum.txt'}: a density is not positive")
    at_limit = density_at(frequency, density, NOISE_FREQUENCY)
    limit = runs.limit("noise", "max")
    source = runs.source("noise", "tt")

    figure, axes = _figure((1, 1), f"Output noise density, code 512, high range, tt ({source})",
                           runs.footnote("noise", ["tt"]))
    axis = axes[0, 0]
    axis.loglog(frequency, density, color="tab:blue", linewidth=1.2, label="output noise density")
    axis.plot([NOISE_FREQUENCY / 2, NOISE_FREQUENCY * 2], [limit, limit], color="tab:red", linewidth=1.2)
    axis.plot([NOISE_FREQUENCY], [limit], "v", color="tab:red", markersize=5,
              label=f"limit {limit:g} nV/rtHz at {NOISE_FREQUENCY / 1e3:g} kHz")
    axis.plot([NOISE_FREQUENCY], [at_limit], "o", color="tab:blue", markersize=4,
              label=f"{at_limit:.1f} nV/rtHz at {NOISE_FREQUENCY / 1e3:g} kHz")
    axis.axvline(NOISE_FREQUENCY, color="0.6", linewidth=0.7, linestyle=":")
    axis.set_ylim(min(density.min(), limit) / 1.5, max(density.max(), limit) * 1.5)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
    axis.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_xlabel("frequency (Hz)", fontsize=7)
    axis.set_ylabel("noise density (nV/rtHz)", fontsize=7)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def model_transfer(runs):
    folder = runs.command_folder("model", "tt", 1)
    codes, (levels,) = measure.read_wave(folder / "model_dc.txt", 1)
    if len(levels) != 2 * measure.CODES:
        raise MeasureError(f"{folder / 'model_dc.txt'}: {len(levels)} levels, where both ranges need {2 * measure.CODES}")
    source = netlist_source(folder / "cells.spice")
    ranges = {"high range": levels[:measure.CODES], "low range": levels[measure.CODES:]}

    figure, axes = _figure((2, 1), f"INL and DNL, Verilog-A model fitted at tt sample 1 ({source})",
                           f"{GENERATOR}, bench model at tt sample 1, {runs.label}")
    inl_axis, dnl_axis = axes[:, 0]
    for (name, volts), colour in zip(ranges.items(), ("tab:blue", "tab:orange")):
        inl = measure.endpoint_inl(volts)
        dnl = np.diff(inl)
        inl_axis.plot(np.arange(measure.CODES), inl, color=colour, linewidth=0.8,
                      label=f"{name}: INL within {np.max(np.abs(inl)):.2f} LSB")
        dnl_axis.plot(np.arange(1, measure.CODES), dnl, color=colour, linewidth=0.6,
                      label=f"{name}: DNL within {np.max(np.abs(dnl)):.2f} LSB")
    limit = runs.limit("inl_high", "max")
    inl_axis.axhline(limit, color="tab:red", linewidth=0.7, linestyle="--")
    inl_axis.axhline(-limit, color="tab:red", linewidth=0.7, linestyle="--")
    inl_axis.set_ylim(-1.2 * limit, 1.2 * limit)
    dnl_axis.set_ylim(-0.6, 0.6)
    for axis, name in ((inl_axis, "INL"), (dnl_axis, "DNL")):
        axis.set_ylabel(f"{name} (own LSB)", fontsize=7)
        axis.legend(fontsize=6, loc="lower right")
    dnl_axis.set_xlim(0, measure.CODES - 1)
    dnl_axis.set_xticks(range(0, measure.CODES + 1, 128))
    dnl_axis.set_xlabel("code", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def function_walk(runs):
    folder = runs.folder("function", "tt")
    time, (volts,) = measure.read_wave(folder / "function.txt", 1)
    figures = measure.read_figures(folder / "post.log")
    vrefp, vrefn = runs.param("tt", "vrefp"), runs.param("tt", "vrefn")
    lsb = measure.lsb_high(vrefp, vrefn)
    walk = stimulus.FUNCTION_WALK
    held = stimulus.steps(walk)
    if time[-1] < held[-1][1] - 10e-9:
        raise MeasureError(f"{folder / 'function.txt'}: ends at {time[-1]:g} s, before the walk")
    for name in ("error_lsb", "powerup_peak_mv", "wakeup_us"):
        if name not in figures:
            raise MeasureError(f"{folder / 'post.log'}: no figure {name}")
    source = runs.source("function", "tt")

    # Ideal output: vss until en's edge, then each code's level
    ideal_time = [0.0, walk.wake]
    ideal_volts = [0.0, 0.0]
    for start, stop, code, low in held:
        level = measure.ideal(code, low, vrefp, vrefn)
        ideal_time += [start, stop]
        ideal_volts += [level, level]
    ends = np.array([stop - 0.1e-6 for _, stop, _, _ in held])
    errors = (np.interp(ends, time, volts) - [measure.ideal(code, low, vrefp, vrefn) for _, _, code, low in held]) / lsb

    figure, axes = _figure((2, 1), f"Whole circuit from power-up through the code walk, tt ({source})",
                           runs.footnote("function", ["tt"]))
    top, bottom = axes[:, 0]
    top.axvspan(0, walk.powered * 1e6, color="0.92", zorder=0, label="supply ramp, reset held")
    top.axvspan(walk.powered * 1e6, walk.wake * 1e6, color="0.96", zorder=0, label="off")
    top.plot(np.array(ideal_time) * 1e6, ideal_volts, color="0.3", linewidth=0.8, linestyle="--", label="ideal")
    top.plot(time * 1e6, volts, color="tab:blue", linewidth=0.9,
             label=f"output (wake-up {figures['wakeup_us']:.2f} us, peak while off {figures['powerup_peak_mv']:.1f} mV)")
    for start, _, code, low in held:
        if low:
            top.axvspan(start * 1e6, (start + stimulus.PERIOD) * 1e6, color="tab:orange", alpha=0.08, zorder=0)
    top.set_ylabel("output (V)", fontsize=7)
    top.set_ylim(-0.05, 1.75)
    top.legend(fontsize=6, loc="upper left", ncol=2)
    limit = runs.limit("function_typical", "max")
    bottom.plot(ends * 1e6, errors, "o", color="tab:blue", markersize=2.5,
                label=f"error at the end of each hold, largest {figures['error_lsb']:.2f} LSB")
    bottom.axhline(limit, color="tab:red", linewidth=0.7, linestyle="--", label=f"function_typical, {limit:g} LSB")
    bottom.axhline(-limit, color="tab:red", linewidth=0.7, linestyle="--")
    bottom.set_ylim(-1.5 * limit, 1.5 * limit)
    bottom.set_ylabel("error (LSB)", fontsize=7)
    bottom.set_xlabel("time (us); shaded orange: low range", fontsize=7)
    bottom.set_xlim(0, time[-1] * 1e6)
    bottom.legend(fontsize=6, loc="lower right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


PLOTS = {"step_response": step_response, "loop_gain": loop_gain, "noise_spectrum": noise_spectrum,
         "model_transfer": model_transfer, "function_walk": function_walk}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m scripts.plots")
    parser.add_argument("--run", required=True, help='the run that the plots cite, e.g. "signoff sim at 39bac6a"')
    parser.add_argument("--build", type=pathlib.Path, default=BUILD)
    parser.add_argument("--out", type=pathlib.Path, default=DOC)
    parser.add_argument("--config", type=pathlib.Path, default=CONFIG)
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)} (default: all)")
    arguments = parser.parse_args(argv)
    if unknown := sorted(set(arguments.plots) - PLOTS.keys()):
        parser.error(f"no plot named {', '.join(unknown)}")

    # Every figure is drawn before any is written, so a bad file leaves doc/ as it was
    figures = {}
    try:
        corners, specs = load_config(arguments.config)
        runs = Runs(arguments.build, arguments.run, corners, specs, arguments.config.stem)
        for name in arguments.plots or PLOTS:
            figures[name] = PLOTS[name](runs)
    except MeasureError as error:
        plt.close("all")
        print(f"error: {error}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        path = arguments.out / f"{name}.png"
        figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR, "Source": arguments.run})
        plt.close(figure)
        print(f"{path}: {path.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
