"""Long sweep of firth-ladder: every code of both ranges on the transistor core, run by `make sweep` outside CI.
Everything it writes stays in $SIGNOFF_DIR."""

import pathlib
import sys

import numpy as np

from . import measure, model_bench, stimulus

# One-code steps settle to 0.01 LSB in about five buffer time constants (110 ns). The first code of each range
# follows a large step, so it is held longer.
SWEEP_HOLD = 0.6e-6
RANGE_HOLD = 3e-6


def sweep_holds():
    holds = []
    for low in (stimulus.HIGH, stimulus.LOW):
        holds.append(stimulus.code_hold("settle", 0, low, RANGE_HOLD))
        holds += [stimulus.code_hold("sweep", code, low, SWEEP_HOLD) for code in range(measure.CODES)]
    return holds


def sweep_figures(levels):
    """INL and smallest step of each range, largest |DNL| of the high range and the span ratio, from 2048 levels."""
    figures = measure.transfer_figures(levels)
    high, low = levels[:measure.CODES], levels[measure.CODES:]
    figures["dnl_high_lsb"] = float(np.max(np.abs(np.diff(measure.endpoint_inl(high)))))
    figures["dnl_low_lsb"] = float(np.max(np.abs(np.diff(measure.endpoint_inl(low)))))
    figures["span_ratio"] = float((low[-1] - low[0]) / (high[-1] - high[0]))
    return figures


def run(corner):
    folder = pathlib.Path(corner["dir"])
    holds = sweep_holds()
    deck = model_bench.core_deck(corner, holds, signals=["v(out)"], output="sweep.txt",
                                 title="firth-ladder long sweep, every code of both ranges on the transistor core")
    model_bench.run_ngspice(folder, "sweep.sp", deck, ["sweep.txt"])
    time, (volts,) = measure.read_wave(folder / "sweep.txt", 1)
    steps = [(start, stop, hold.code, hold.low)
             for hold, (start, stop) in zip(holds, stimulus.hold_times(holds)) if hold.tag == "sweep"]
    levels = measure.held_levels(time, volts, steps, before=model_bench.MARGIN)[:, 2]
    np.savetxt(folder / "levels.txt", levels, fmt="%.10f", header="output at every code, high range then low range")
    return sweep_figures(levels)


if __name__ == "__main__":
    sys.exit(model_bench.command("sweep bench", run))
