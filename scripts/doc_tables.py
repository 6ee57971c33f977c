"""Tables of the README and the datasheet from a CI run's reports and run folders:
`python3 -m scripts.doc_tables BUILD "RUN NAME" [FILE ...]`.

BUILD is the build folder of the clone that CI ran in. Each FILE (by default README.md and doc/datasheet.md) holds
marked blocks, and every block is rewritten from the run; the rest of the file is left as it is. Nothing is written
unless every block of every file could be made."""

import dataclasses
import json
import math
import pathlib
import re
import statistics
import sys
import tomllib

from . import measure
from .measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
FILES = ("README.md", "doc/datasheet.md")
MODELS, ARRAY = "firth_ladder", "dac_array"
CONFIGS = {MODELS: ROOT / "signoff" / "firth_ladder.toml", ARRAY: ROOT / "signoff" / "dac_array.toml"}
CORNERS = ("tt", "slow_cold", "fast_hot", "fs_hot")

BEGIN = re.compile(r"<!-- generated: (\w+) \(scripts/doc_tables\.py from the CI run; do not edit\) -->")
END = "<!-- end of generated: {} -->"


# READING THE RUN

# "0.191122 LSB (at most 0.5) at slow_cold sample 10; 30 values from 0.091205 to 0.19112"
ROW = re.compile(r"(?P<value>[-+0-9.e]+)(?: (?P<unit>[^(]*?))? \((?P<bound>[^)]*)\) at (?P<where>[^;]+?)"
                 r"(?:; (?P<count>\d+) values from (?P<low>[-+0-9.e]+) to (?P<high>[-+0-9.e]+)"
                 r"(?:, (?P<outside>\d+) outside)?)?")
STRETCH = re.compile(r"stretch row (\w+), (met|missed) on the \w+: (.*)")
CAUGHT = re.compile(r"caught by (?:spec:(\w+): (.*)|(\w+):(\w+): .*)")


@dataclasses.dataclass
class Row:
    name: str
    value: float
    unit: str
    bound: str
    where: str
    low: float
    high: float
    count: int
    met: bool
    stretch: bool


def parse_row(name, text, met, stretch):
    match = ROW.fullmatch(text)
    if not match:
        raise MeasureError(f"row {name}: '{text}' is not a row of signoff's report")
    try:
        value = float(match["value"])
        low, high = (float(match["low"]), float(match["high"])) if match["count"] else (value, value)
    except ValueError:
        raise MeasureError(f"row {name}: '{text}' holds a figure that is not a number") from None
    # signoff prints the spread to five digits and the figure to six or more
    if not low - 1e-4 * abs(low) <= value <= high + 1e-4 * abs(high):
        raise MeasureError(f"row {name}: {value:g} lies outside its own spread {low:g} to {high:g}")
    return Row(name, value, (match["unit"] or "").strip(), match["bound"], match["where"].strip(), low, high,
               int(match["count"] or 1), met, stretch)


def read_report(build, config):
    path = pathlib.Path(build) / "signoff" / config / "report.json"
    try:
        report = json.loads(path.read_text())
        checks, verdict = report["checks"], report["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: no report with checks and a verdict ({error})") from None
    if not isinstance(checks, dict):
        raise MeasureError(f"{path}: its checks are not a table")
    return report


def check(report, name, config):
    try:
        found = report["checks"][name]
        return found["status"], found["items"], found["notes"], float(found["seconds"])
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"the {config} report has no {name} check with status, items, notes and seconds") from None


def spec_rows(report, config=MODELS):
    """Every row of the spec check, gating ones from its items and stretch ones from its notes, by name."""
    _, items, notes, _ = check(report, "spec", config)
    rows = {}
    for item in items:
        try:
            name, status, text = item["name"], item["status"], item["text"]
        except (KeyError, TypeError):
            raise MeasureError(f"the {config} report holds a spec item without name, status and text") from None
        if name == "corners":
            continue
        rows[name] = parse_row(name, text, status == "pass", False)
    for note in notes:
        if match := STRETCH.fullmatch(note):
            rows[match[1]] = parse_row(match[1], match[3], match[2] == "met", True)
        elif note.startswith("stretch row"):
            raise MeasureError(f"the {config} report holds a stretch note that is not a row: '{note}'")
    if not rows:
        raise MeasureError(f"the {config} report's spec check holds no row")
    return rows


def bench_runs(build, bench):
    """{run: figures} of one bench's run folders, each run named as its folder (tt, tt_sample_3)."""
    folder = pathlib.Path(build) / "signoff" / MODELS / "spec" / bench
    runs = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise MeasureError(f"no runs of the {bench} bench under {folder}")
    result = {}
    for run in runs:
        figures = {}
        for log in ("run.log", "post.log", "command.log"):
            if (run / log).is_file():
                figures.update(measure.parse_figures((run / log).read_text(), run / log))
        if not figures:
            raise MeasureError(f"{run}: no figures in its logs")
        result[run.name] = figures
    return result


def figure(runs, name, bench):
    """{run: value} of one figure over a bench's runs, every run holding it."""
    if missing := [run for run, figures in runs.items() if name not in figures]:
        raise MeasureError(f"the {bench} bench's runs {missing} print no {name}")
    return {run: figures[name] for run, figures in runs.items()}


def corner_of(run):
    return run.split("_sample_")[0]


def spread(values):
    """Min, typical and max of a figure over runs: typical is the tt run, or the mean of the tt samples where the
    bench ran samples, in which case a nominal run beside them is left out."""
    sampled = {run: value for run, value in values.items() if "_sample_" in run}
    chosen = sampled or values
    typical = [value for run, value in chosen.items() if corner_of(run) == "tt"]
    if not typical:
        raise MeasureError(f"no tt run among {sorted(values)}")
    return min(chosen.values()), statistics.fmean(typical), max(chosen.values())


def run_seconds(run):
    """Wall time of one run folder: from its first file written to its last."""
    times = [path.stat().st_mtime for path in run.iterdir() if path.is_file()]
    if len(times) < 2:
        raise MeasureError(f"{run}: too few files to time the run")
    return max(times) - min(times)


def read_ci_times(build):
    """Wall seconds, CPU minutes of user time (the script and its children), cores and date of the CI run, from the
    file that .ci/run writes when it ends."""
    path = pathlib.Path(build) / "ci_times.txt"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    fields = dict(re.findall(r"^(\w+) = (.+)$", text, re.M))
    clocks = re.findall(r"^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$", text, re.M)
    try:
        seconds, cores, date = int(fields["seconds"]), int(fields["cores"]), fields["date"].strip()
        status = int(fields["status"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no seconds, status, cores and date") from None
    if len(clocks) != 2:
        raise MeasureError(f"{path}: the shell's times are not two lines of user and system time")
    user = sum(int(minutes) * 60 + float(rest) for minutes, rest, _, _ in clocks)
    if status != 0:
        raise MeasureError(f"{path}: the CI run failed with status {status}, and its figures are not tabled")
    return {"seconds": seconds, "cpu_minutes": user / 60, "cores": cores, "date": date}


# NUMBERS

def number(value, digits=3):
    """A figure to so many significant digits, in plain decimals from 0.001 up."""
    if value == 0:
        return "0"
    if not math.isfinite(value):
        raise MeasureError(f"{value} is not a figure")
    exponent = math.floor(math.log10(abs(value)))
    if exponent < -3:
        return f"{value:.{digits - 1}e}"
    decimals = max(digits - 1 - exponent, 0)
    return f"{round(value, decimals):.{decimals}f}"


def place(row):
    """'slow_cold sample 10' as 'slow_cold, sample 10'."""
    return row.where.replace(" sample ", ", sample ")


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def worst(row, digits):
    text = with_unit(number(row.value, digits), row.unit)
    if row.count > 1:
        text += f" (all: {number(row.low, digits)} to {number(row.high, digits)})"
    if not row.met:
        text += ", missed"
    return text


def bound(row):
    """signoff's bound in the table's words: 'at most 0.5 LSB', '0.499 to 0.501'."""
    both = re.fullmatch(r"at least (\S+), at most (\S+)", row.bound)
    text = f"{both[1]} to {both[2]}" if both else row.bound
    return with_unit(text, row.unit)


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


# WHAT EACH ROW COMES FROM

# The array is drawn and the op-amp is schematic: every bench that holds the whole circuit simulates the array's
# extraction beside the op-amp's schematic.
SOURCES = {"static": "extracted array", "settle": "extracted array", "noise": "extracted array",
           "power": "extracted array", "powerup": "extracted array", "function": "extracted array",
           "stability": "schematic", "logic": "RTL bench", "flow": "routed dac_ctrl", "array": "extracted array"}
MODEL_AGAINST = ("match_lsb", "level_error_lsb", "span_ratio_error", "tau_error_pct", "slew_error_pct")
DIGITS = {"span_ratio": 5, "span_ratio_array": 5, "model_span_ratio": 2, "setup_slack": 4, "hold_slack": 3}


def row_figures(configs):
    """{row: (bench, figure, file)} of every row of the configurations and the limits files that they include,
    which lie beside them."""
    found = {}
    for config in configs.values():
        try:
            text = tomllib.loads(config.read_text())
            files = [(config.name, text)]
            if "include" in text:
                limits = config.parent / pathlib.Path(text["include"]).name
                files.append((limits.name, tomllib.loads(limits.read_text())))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasureError(f"{config}: {error}") from None
        for name, data in files:
            for spec in data.get("spec", []):
                bench, figure_name = spec["figure"].split(".", 1)
                found[spec["name"]] = (bench, figure_name, name)
    return found


def source(row, figures):
    bench, figure_name, _ = figures[row.name]
    if bench == "model":
        text = "model against extracted array" if figure_name in MODEL_AGAINST else "model"
    else:
        text = SOURCES[bench]
    return text + (", mismatch" if " sample " in row.where else "")


# TABLES

def rows_of(rows, names):
    if missing := [name for name in names if name not in rows]:
        raise MeasureError(f"the report has no rows {missing}")
    return [rows[name] for name in names]


def row_table(rows, figures, names, bound_head="Limit"):
    lines = []
    for row in rows_of(rows, names):
        lines.append((row.name, bound(row), worst(row, DIGITS.get(row.name, 3)), place(row), source(row, figures)))
    return table(["Row", bound_head, "Worst figure", "Corner", "From"], lines)


def names_from(figures, rows, file, stretch):
    return [name for name in rows if figures[name][2] == file and rows[name].stretch == stretch]


def run_sentence(run):
    ci, name, verdicts = run["ci"], run["name"], run["verdicts"]
    passed = " and ".join(f"{config}.toml ended in SIGNOFF {verdict}" for config, verdict in verdicts.items())
    return [f"Every figure in the generated tables is from the CI run of {name} (`bash .ci/run` on a fresh clone "
            f"beside ../shared, {ci['date']}, {ci['cores']} cores, {ci['seconds']} s from start to end, "
            f"{ci['cpu_minutes']:.1f} CPU-minutes of user time). In it {passed}."]


def faults_table(run):
    lines = []
    for config in (MODELS, ARRAY):
        _, items, _, _ = check(run["reports"][config], "faults", config)
        for item in items:
            match = CAUGHT.fullmatch(item["text"]) if item["status"] == "pass" else None
            if not match:
                raise MeasureError(f"fault {item['name']} was not caught: '{item['text']}'")
            if item["name"] not in FAULTS:
                raise MeasureError(f"fault {item['name']} has no description in the generator")
            if match[1]:
                row = parse_row(match[1], match[2], False, False)
                caught = f"{match[1]}, {with_unit(number(row.value), row.unit)} at {place(row)}"
            else:
                caught = f"{match[3]} of {match[4]}"
            lines.append((item["name"], FAULTS[item["name"]], caught))
    return table(["Fault", "Planted", "Caught by"], lines)


FAULTS = {
    "short_unit": "a unit of segment 1 drawn 10 % short, in the layout script and the schematic",
    "miller_tenth": "the Miller capacitor at a tenth of its value",
    "ibias_pulldown": "the pull-down of the bias mirror's gate wired to nsink in place of ibias",
    "early_segment": "the decoder turns segment 8 on one code early",
    "strap_unit": "a unit strapped to the neighbouring segment's x wire (signoff/dac_array.toml)",
}

POWERUP_CASES = [("1 us, present from t = 0", "peak_1us_mv"), ("1 us, arriving after the ramp", "peak_1us_late_mv"),
                 ("10 us, present from t = 0", "peak_10us_mv"), ("10 us, arriving after the ramp", "peak_10us_late_mv")]


def per_corner(run, bench, rows):
    """A table of figures of a bench at each of the four corners: rows of (label, figure, digits, scale, unit)."""
    runs = run["runs"](bench)
    if missing := [corner for corner in CORNERS if corner not in runs]:
        raise MeasureError(f"the {bench} bench has no run at {missing}")
    lines = []
    for label, names, digits, scale, unit in rows:
        # A row of several figures shows the largest at each corner
        each = [figure(runs, name, bench) for name in ((names,) if isinstance(names, str) else names)]
        values = {corner: max(values[corner] for values in each) for corner in CORNERS}
        lines.append([label] + [with_unit(number(values[corner] * scale, digits), unit) for corner in CORNERS])
    return lines


def powerup_table(run):
    lines = per_corner(run, "powerup", [(label, name, 3, 1, "") for label, name in POWERUP_CASES])
    return table(["Ramp, bias (mV above vss)"] + list(CORNERS), lines)


def stability_table(run):
    lines = per_corner(run, "stability", [("Open-loop gain at 0.3 V out", "a0_0v3_db", 3, 1, "dB"),
                                          ("Crossover at 0.3 V out", "fc_0v3_mhz", 3, 1, "MHz"),
                                          ("Phase margin, worst level", "pm_deg", 3, 1, "deg"),
                                          ("Largest overshoot of a 250 mV step",
                                           ("overshoot_0v3_mv", "overshoot_0v8_up_mv", "overshoot_0v8_down_mv",
                                            "overshoot_1v3_mv"), 2, 1, "mV")])
    return table(["Figure"] + list(CORNERS), lines)


def off_pin_table(run):
    lines = per_corner(run, "power", [("Held resistance", "hold_ohm", 4, 1, "Ohm"),
                                      ("Off current", "off_current_ua", 2, 1e3, "nA"),
                                      ("High impedance, pin at 0 V, current into it", "leak_0v_na", 2, 1, "nA"),
                                      ("High impedance, pin at vdd, current into it", "leak_vdd_na", 2, 1, "nA"),
                                      ("Held pin above vss", "off_out_mv", 2, 1, "mV")])
    return table(["Figure"] + list(CORNERS), lines)


MODEL_FIT = [("buffer gain", "buffer_gain", 5, 1, ""), ("buffer offset at its output", "buffer_offset_mv", 3, 1, "mV"),
             ("closed-loop time constant", "buffer_tau_ns", 4, 1, "ns"),
             ("slew rate, 20 % to 80 % of both full-scale steps", "buffer_slew_v_per_us", 3, 1, "V/us"),
             ("slew rate of the card", "card_slew_v_per_us", 3, 1, "V/us"),
             ("wake-up, on's edge to within 0.5 LSB of code 1023", "wake_us", 3, 1, "us"),
             ("wake-up delay of the card", "card_wake_us", 3, 1, "us"),
             ("held resistance, 100 uA into the held pin", "hold_ohm", 4, 1, "Ohm"),
             ("largest reference current", "iref_max_ua", 3, 1, "uA"),
             ("buffer fit's largest residual", "buffer_residual_lsb", 2, 1, "LSB"),
             ("SFDR, high range", "sfdr_high_db", 3, 1, "dB"), ("SFDR, low range", "sfdr_low_db", 3, 1, "dB")]


def model_fit_table(run):
    runs = run["runs"]("model")
    lines = []
    for label, name, digits, scale, unit in MODEL_FIT:
        low, typical, high = spread(figure(runs, name, "model"))
        lines.append((label, with_unit(f"{number(low * scale, digits)} to {number(high * scale, digits)}", unit),
                      with_unit(number(typical * scale, digits), unit)))
    return table(["Fitted or printed", "All samples", "tt mean"], lines)


# Datasheet characteristics: (parameter, conditions, bench, figure, digits, unit, row, source words)
CHARACTERISTICS = [
    ("INL, high range", "largest magnitude, endpoint fit, all 1024 codes", "model", "inl_high_lsb", 3, "LSB",
     "inl_high", "model, mismatch"),
    ("INL, low range", "largest magnitude, endpoint fit, own LSB", "model", "inl_low_lsb", 3, "LSB", "inl_low",
     "model, mismatch"),
    ("Smallest step", "either range, own LSB", "model", "step_min_lsb", 3, "LSB", "monotonic", "model, mismatch"),
    ("DNL", "largest magnitude at the 15 unary transitions and 6 binary carries, high range", "static", "dnl_lsb",
     3, "LSB", "dnl", "extracted, mismatch"),
    ("Span ratio", "low-range span over high-range span", "static", "span_ratio", 5, "", "span_ratio",
     "extracted, mismatch"),
    ("Model against transistors", "largest endpoint-fit INL difference at both codes of the 21 major transitions, "
     "same seed", "model", "match_lsb", 2, "LSB", "model_match", "model against extracted, mismatch"),
    ("Offset", "code 0, high range, against 2 VREFN", "static", "offset_mv", 3, "mV", "offset",
     "extracted, mismatch"),
    ("Gain error", "high-range span against 2 (VREFP - VREFN) 1023/1024", "static", "gain_error_pct", 2, "%",
     "gain_error", "extracted, mismatch"),
    ("Settling", "0 to 1023 and back, high range, to 0.5 LSB from the clock edge", "settle", "t_settle_us", 3, "us",
     "settling", "extracted"),
    ("Range-change glitch", "past the levels before and after, codes 512 and 1023", "function", "glitch_lsb", 2,
     "LSB", "range_glitch", "extracted"),
    ("Whole-circuit error", "output against the ideal line, code walk in both ranges", "function", "error_lsb", 3,
     "LSB", "function", "extracted"),
    ("Phase margin", "gain 2, 10 kOhm and 20 pF, worst of 0.3, 0.8 and 1.3 V out", "stability", "pm_deg", 3, "deg",
     "phase_margin", "schematic"),
    ("Open-loop gain", "0.3 V out, 8 kOhm total load", "stability", "a0_0v3_db", 3, "dB", None, "schematic"),
    ("Closed-loop time constant", "31 mV step at 0.8 V out", "model", "buffer_tau_ns", 4, "ns", None,
     "block runs of the model bench, mismatch"),
    ("Slew rate", "20 % to 80 % of a full-scale step, mean of both directions", "model", "buffer_slew_v_per_us", 3,
     "V/us", None, "block runs of the model bench, mismatch"),
    ("Output noise density", "10 kHz, code 512, high range", "noise", "vn_10k_nv", 3, "nV/rtHz", "noise",
     "extracted, .noise"),
    ("Power", "supply, references and bias, load removed, worst of six codes", "power", "p_mw", 3, "mW", "power",
     "extracted"),
    ("Off current", "vdd, vrefp and vrefn with on = 0", "power", "off_current_ua", 2, "uA", "off_current",
     "extracted"),
    ("Held resistance", "off with hiz = 0, 100 uA into the pin", "power", "hold_ohm", 3, "Ohm", "hold_resistance",
     "extracted"),
    ("High-impedance leakage", "steady state, off with hiz = 1, pin driven to 0 V and to vdd, larger magnitude",
     "power", "off_leakage_ua", 2, "uA", "off_leakage", "extracted"),
    ("Supply step", "code 1023, supply to the other end of its range and back with 1 us edges", "powerup",
     "supply_step_lsb", 3, "LSB", "supply_step", "extracted"),
    ("Supply rejection, 1 kHz", "supply to pin, code 512, high range", "noise", "psrr_1k_db", 3, "dB", "psrr_1k",
     "extracted"),
    ("Supply rejection, 100 kHz", "the same", "noise", "psrr_100k_db", 3, "dB", "psrr_100k", "extracted"),
    ("Power-up peak", "output above vss, 10 us supply ramp with rst_n low, until en's edge", "function",
     "powerup_peak_mv", 3, "mV", "powerup_peak", "extracted"),
    ("Power-up peak, fast ramps", "rst_n low, every select 0, ramps of 1 us and 10 us, bias present from the start "
     "or arriving 200 ns after the ramp, worst of the four", "powerup", "powerup_ramps_mv", 3, "mV",
     "powerup_ramps", "extracted"),
    ("Wake-up time", "from reset after power-up, en's clock edge to within 0.5 LSB of code 1023", "function",
     "wakeup_us", 3, "us", "wakeup", "extracted"),
    ("Wake-up overshoot", "from reset after power-up, past the code's level", "function", "wakeup_overshoot_lsb",
     2, "LSB", "wakeup_overshoot", "extracted"),
    ("Reference current", "largest of VREFP and VREFN over the held codes", "model", "iref_max_ua", 3, "uA", None,
     "extracted, mismatch"),
    ("Setup slack", "clk at 20 ns, slow and fast Liberty corners, 5 % derate", "flow", "setup_slack_ns", 3, "ns",
     "setup_slack", "routed dac_ctrl"),
    ("Hold slack", "the same", "flow", "hold_slack_ns", 3, "ns", "hold_slack", "routed dac_ctrl"),
    ("Routing violations", "DRC, antenna and unrouted nets", "flow", "violations", 1, "", "flow_violations",
     "routed dac_ctrl"),
]


def limit_words(row, figures):
    """The row's bound, marked as our own where the row is not the specification's, and as printed where it
    gates nothing."""
    _, _, file = figures[row.name]
    text = bound(row)
    if row.stretch:
        text = f"none (own bound {text}{', missed' if not row.met else ''})"
    elif file == CONFIGS[MODELS].name:
        text += " (own bound)"
    if row.name == "power":
        text += " at tt"
    return text


def characteristics_table(run):
    rows, figures = run["rows"], run["figures"]
    lines = [["Resolution", "", "", "10", "", "bit", "", ""]]
    for parameter, conditions, bench, name, digits, unit, row_name, words in CHARACTERISTICS:
        values = figure(run["runs"](bench), name, bench)
        if len(values) == 1:
            (only,) = values.values()
            low, typical, high = None, only, None
        else:
            low, typical, high = spread(values)
        limit = limit_words(rows[row_name], figures) if row_name else "none"
        if row_name == "function":
            limit = f"{bound(rows['function_typical'])} at tt, {bound(rows['function'])} at every corner"
        cells = ["" if value is None else number(value, digits) for value in (low, typical, high)]
        lines.append([parameter, conditions, *cells, unit, limit, words])
    return table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source"], lines)


def model_rows_table(run):
    return row_table(run["rows"], run["figures"], ["model_levels", "model_span_ratio", "model_tau", "model_slew",
                                                   "sfdr_added"], "Own bound")


def array_table(run):
    report = run["reports"][ARRAY]
    lines = []
    for check_name, label in (("drc", "drc (KLayout deck and Magic full rules)"), ("lvs", "lvs (netgen)"),
                              ("pex", "pex (Magic)")):
        status, items, _, _ = check(report, check_name, ARRAY)
        if status != "pass" or len(items) != 1:
            raise MeasureError(f"the array's {check_name} check did not pass on one cell")
        lines.append((label, items[0]["text"]))
    row = spec_rows(report, ARRAY)["span_ratio_array"]
    lines.append(("span_ratio_array", f"{worst(row, 5)}, limit {bound(row)}, at {place(row)}, extracted array, "
                                      "mismatch"))
    return table(["Check", "Result"], lines)


def run_times_table(run):
    """Each bench's runs in the models configuration, the array bench, the main job's function run and the faults,
    with the wall time of each run, which is its CPU time with one ngspice thread a run."""
    build = pathlib.Path(run["build"]) / "signoff"
    groups = []
    for bench in ("static", "model", "function", "settle", "powerup", "power", "noise", "stability", "flow", "logic"):
        groups.append((bench, sorted((build / MODELS / "spec" / bench).glob("*/"))))
    groups.append(("array (dac_array.toml)", sorted((build / ARRAY / "spec" / "array").glob("*/"))))
    groups.append(("function in `make function`", sorted((build / f"{MODELS}.sim.function" / "spec" / "function")
                                                         .glob("*/"))))
    groups.append(("planted faults", sorted(build.glob("*/faults/*/run/spec/*/*/"))))
    lines = []
    for label, folders in groups:
        if not folders:
            raise MeasureError(f"no run folders of {label} under {build}")
        seconds = [run_seconds(folder) for folder in folders]
        lines.append((label, len(seconds), f"{statistics.fmean(seconds):.0f} s", f"{max(seconds):.0f} s",
                      f"{sum(seconds) / 60:.1f}"))
    return table(["Bench", "Runs", "Mean", "Longest", "Sum, minutes"], lines)


def check_seconds(run):
    parts = []
    for config, label in ((MODELS, "the models configuration"), (ARRAY, "the array's")):
        report = run["reports"][config]
        parts.append(f"{label} spent {check(report, 'spec', config)[3]:.0f} s on its rows and "
                     f"{check(report, 'faults', config)[3]:.0f} s on its planted faults")
    ci = run["ci"]
    return [f"The whole CI run took {ci['seconds']} s and {ci['cpu_minutes']:.1f} CPU-minutes of user time on "
            f"{ci['cores']} cores. In it, {parts[0]}, and {parts[1]}."]


TABLES = {
    "run": run_sentence,
    "spec_rows": lambda run: row_table(run["rows"], run["figures"],
                                       names_from(run["figures"], run["rows"], "firth_ladder.limits.toml", False)
                                       + names_from(run["figures"], run["rows"], "firth_ladder.limits.toml", True)),
    "own_rows": lambda run: row_table(run["rows"], run["figures"],
                                      names_from(run["figures"], run["rows"], "firth_ladder.toml", False), "Own bound"),
    "printed_rows": lambda run: row_table(run["rows"], run["figures"],
                                          names_from(run["figures"], run["rows"], "firth_ladder.toml", True),
                                          "Own bound"),
    "powerup_cases": powerup_table,
    "stability": stability_table,
    "off_pin": off_pin_table,
    "faults": faults_table,
    "model_fit": model_fit_table,
    "model_rows": model_rows_table,
    "characteristics": characteristics_table,
    "array": array_table,
    "run_times": run_times_table,
    "run_seconds": check_seconds,
}


def read_run(build, name, configs=CONFIGS):
    """Everything the tables take from one CI run, read once; a bench's runs are read when a table asks. Every row
    of the report must be a row of the configurations, and every row of the configurations must be in the report."""
    reports = {config: read_report(build, config) for config in (MODELS, ARRAY)}
    rows, figures = spec_rows(reports[MODELS]), row_figures(configs)
    known = {name for name, (_, _, file) in figures.items() if not file.startswith(ARRAY)}
    if rows.keys() != known:
        raise MeasureError(f"the report's rows and the configuration's differ: {sorted(rows.keys() ^ known)}")
    verdicts = {config: report["verdict"] for config, report in reports.items()}
    cache = {}

    def runs(bench):
        if bench not in cache:
            cache[bench] = bench_runs(build, bench)
        return cache[bench]

    return {"build": build, "name": name, "reports": reports, "verdicts": verdicts, "ci": read_ci_times(build),
            "rows": rows, "figures": figures, "runs": runs}


def rewrite(text, run):
    """The text with every marked block made anew from the run."""
    out, lines, index = [], text.splitlines(), 0
    while index < len(lines):
        line = lines[index]
        out.append(line)
        index += 1
        if "<!-- generated:" not in line:
            if "<!-- end of generated:" in line:
                raise MeasureError(f"an end marker without its start: '{line}'")
            continue
        match = BEGIN.fullmatch(line.strip())
        if not match or match[1] not in TABLES:
            raise MeasureError(f"a marker that names no table of the generator: '{line}'")
        end = END.format(match[1])
        try:
            stop = lines.index(end, index)
        except ValueError:
            raise MeasureError(f"the block {match[1]} has no end marker") from None
        out += TABLES[match[1]](run) + [end]
        index = stop + 1
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    paths = [pathlib.Path(path) for path in argv[2:]] or [ROOT / path for path in FILES]
    try:
        run = read_run(pathlib.Path(argv[0]), argv[1], CONFIGS)
        texts = {path: rewrite(path.read_text(), run) for path in paths}
    except (MeasureError, OSError) as error:
        print(f"doc tables: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
