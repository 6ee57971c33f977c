"""Figures of one bench run, printed as 'name = number' for signoff. Run in the project's root as `python3 -m scripts.post BENCH`."""

import os
import pathlib
import sys

from . import measure, stimulus


def _corner():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        return folder, float(os.environ["SIGNOFF_VREFP"]), float(os.environ["SIGNOFF_VREFN"])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"the corner is not in the environment: {error}") from None


# The level is read 10 ns before each hold ends, because the last point of a run may fall just short of its end.
STATIC_MARGIN = 10e-9


def static():
    folder, vrefp, vrefn = _corner()
    time, (volts,) = measure.read_wave(folder / "static.txt", 1)
    held = stimulus.static_steps()
    codes, ranges, levels = measure.held_levels(time, volts, held, before=STATIC_MARGIN).T
    figures = measure.static_figures(codes, ranges, levels, vrefp, vrefn)
    return {"dnl_lsb": figures["dnl_lsb"], "dnl_code": figures["dnl_worst_code"], "span_ratio": figures["span_ratio"],
            "offset_mv": figures["offset_mv"], "gain_error_pct": figures["gain_error_pct"]}


def settle():
    folder, vrefp, vrefn = _corner()
    time, (volts,) = measure.read_wave(folder / "settle.txt", 1)
    tolerance = 0.5 * measure.lsb_high(vrefp, vrefn)
    full_scale = measure.ideal(measure.CODES - 1, 0, vrefp, vrefn) - measure.ideal(0, 0, vrefp, vrefn)
    held = stimulus.steps(stimulus.SETTLE_WALK)
    figures = {}
    # The final value is read 10 ns before the next edge, because the last point of a run may fall just short of its end
    for (start, stop, code, _), name in zip(held[1:], ("rise", "fall")):
        figures[f"t_{name}_us"] = measure.settle_time(time, volts, start, tolerance, swing=0.9 * full_scale,
                                                      end=stop - 10e-9) * 1e6
    figures["t_settle_us"] = max(figures.values())
    return figures


def function():
    folder, vrefp, vrefn = _corner()
    time, (volts,) = measure.read_wave(folder / "function.txt", 1)
    walk = stimulus.FUNCTION_WALK
    held = stimulus.steps(walk)
    figures = measure.function_figures(time, volts, held, vrefp, vrefn, window=0.2e-6)
    lsb = measure.lsb_high(vrefp, vrefn)

    # The output is judged against vss from the start of the supply ramp until en's edge, because reset means off
    powerup = measure.excursion_above(time, volts, walk.wake, 0.0)

    # Wake-up into the first code, against the level that it settles to
    start, stop, code, low = held[0]
    swing = measure.ideal(code, low, vrefp, vrefn)
    wakeup = measure.settle_time(time, volts, start, 0.5 * lsb, end=stop - 10e-9, swing=0.9 * swing)
    overshoot = measure.overshoot(time, volts, start, stop - 10e-9)
    return {"error_lsb": figures["error_lsb"], "error_code": figures["error_worst_code"],
            "error_low": figures["error_worst_low"], "glitch_lsb": figures["glitch_lsb"],
            "powerup_peak_mv": powerup * 1e3, "wakeup_us": wakeup * 1e6, "wakeup_overshoot_lsb": overshoot / lsb}


BENCHES = {"static": static, "settle": settle, "function": function}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m scripts.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]]()
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
