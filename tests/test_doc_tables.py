import json
import os
import pathlib
import shutil

import pytest

from scripts import doc_tables
from scripts.measure import MeasureError

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "ci_run"
CONFIGS = {doc_tables.MODELS: CASE / "firth_ladder.toml", doc_tables.ARRAY: CASE / "dac_array.toml"}


@pytest.fixture
def build(tmp_path):
    """The recorded run in a folder of its own, with each run folder's times put back on its files."""
    target = tmp_path / "build"
    shutil.copytree(CASE / "build", target)
    for line in (CASE / "build" / "times.txt").read_text().splitlines():
        folder, start, stop = line.split()
        for path in (target / folder).iterdir():
            stamp = float(start) if path.name.endswith(".cmd") else float(stop)
            os.utime(path, (stamp, stamp))
    return target


def marked(*names):
    return "".join(f"<!-- generated: {name} (scripts/doc_tables.py from the CI run; do not edit) -->\nstale\n"
                   f"<!-- end of generated: {name} -->\n" for name in names)


def tables(build, *names):
    return doc_tables.rewrite(marked(*names), doc_tables.read_run(build, "commit fa6397c", CONFIGS))


def test_rows_of_the_recorded_run(build):
    rows = doc_tables.spec_rows(doc_tables.read_report(build, doc_tables.MODELS))
    dnl = rows["dnl"]
    assert (dnl.value, dnl.unit, dnl.bound, dnl.where) == (0.191122, "LSB", "at most 0.5", "slow_cold sample 10")
    assert (dnl.low, dnl.high, dnl.count, dnl.met, dnl.stretch) == (0.091205, 0.19112, 30, True, False)
    assert rows["psrr_1k"].stretch and not rows["psrr_1k"].met and rows["psrr_1k"].value == 54.27988
    assert rows["power"].count == 1 and rows["power"].where == "tt"


def test_row_tables_of_the_recorded_run(build):
    text = tables(build, "spec_rows", "printed_rows", "faults", "run")
    assert ("| dnl | at most 0.5 LSB | 0.191 LSB (all: 0.0912 to 0.191) | slow_cold, sample 10 "
            "| extracted array, mismatch |") in text
    assert "| span_ratio | 0.499 to 0.501 | 0.49965 (all: 0.49965 to 0.50034) | slow_cold, sample 6 |" in text
    assert "| phase_margin | at least 55 deg | 78.7 deg (all: 78.7 to 93.0) | fast_hot | schematic |" in text
    assert "| psrr_1k | at least 60 dB | 54.3 dB (all: 54.3 to 66.6), missed | slow_cold |" in text
    assert "| ibias_pulldown |" in text and "| off_current, 21.6 uA at tt |" in text
    assert "| strap_unit |" in text and "| lvs of dac_array |" in text
    assert "1203 s from start to end, 97.5 CPU-minutes of user time" in text
    assert "\nstale\n" not in text


def test_run_tables_of_the_recorded_run(build):
    text = tables(build, "characteristics", "off_pin", "powerup_cases", "stability", "run_times", "model_fit")
    # Typical is tt, min and max over the four corners
    assert ("| Output noise density | 10 kHz, code 512, high range | 55.9 | 67.1 | 76.4 | nV/rtHz "
            "| at most 150 nV/rtHz | extracted, .noise |") in text
    # With samples, typical is the mean of the tt samples, and the nominal tt run is left out
    assert "| Smallest step | either range, own LSB | 0.801 | 0.861 | 0.917 | LSB |" in text
    assert "| Off current | 1.2 nA | 0.44 nA | 170 nA | 494 nA |" in text
    assert "| 1 us, arriving after the ramp | 2.98 | 2.67 | 2.86 | 4.71 |" in text
    assert "| Phase margin, worst level | 86.0 deg | 93.0 deg | 78.7 deg | 83.0 deg |" in text
    assert "| static | 30 | 50 s | 88 s | 25.2 |" in text
    assert "| held resistance, 100 uA into the held pin | 170.6 to 222.2 Ohm | 200.7 Ohm |" in text


@pytest.mark.parametrize("values, expected", [
    ({"tt": 2.0, "slow_cold": 1.0, "fast_hot": 3.0}, (1.0, 2.0, 3.0)),
    ({"tt": 2.0, "slow_cold": 3.0, "fast_hot": 1.0}, (1.0, 2.0, 3.0)),
    ({"tt": 9.0, "tt_sample_1": 1.0, "tt_sample_2": 3.0, "fast_hot_sample_1": 5.0}, (1.0, 2.0, 5.0)),
    ({"tt": 9.0, "tt_sample_1": 3.0, "tt_sample_2": 1.0, "fast_hot_sample_1": 0.5}, (0.5, 2.0, 3.0)),
])
def test_spread_in_either_order(values, expected):
    assert doc_tables.spread(values) == expected


def test_spread_without_tt_fails():
    with pytest.raises(MeasureError, match="no tt run"):
        doc_tables.spread({"slow_cold": 1.0, "fast_hot": 2.0})


@pytest.mark.parametrize("value, digits, text", [(0.191122, 3, "0.191"), (78.721, 3, "78.7"), (-6.01529, 3, "-6.02"),
                                                 (1.71325e-05, 2, "1.7e-05"), (0.49965, 5, "0.49965"), (0, 3, "0"),
                                                 (1203.4, 3, "1203")])
def test_numbers(value, digits, text):
    assert doc_tables.number(value, digits) == text


def edit_report(build, change):
    path = build / "signoff" / doc_tables.MODELS / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def test_missing_spec_check_fails(build):
    edit_report(build, lambda report: report["checks"].pop("spec"))
    with pytest.raises(MeasureError, match="no spec check"):
        tables(build, "spec_rows")


def test_garbled_row_fails(build):
    def garble(report):
        report["checks"]["spec"]["items"][0]["text"] = "0.19 LSB at slow_cold"
    edit_report(build, garble)
    with pytest.raises(MeasureError, match="not a row"):
        tables(build, "spec_rows")


def test_report_that_is_not_json_fails(build):
    (build / "signoff" / doc_tables.ARRAY / "report.json").write_text("{ truncated")
    with pytest.raises(MeasureError, match="no report"):
        tables(build, "array")


def test_rows_that_the_configuration_lacks_fail(build):
    """The recorded run printed off_current_corners, which the project's configuration no longer has."""
    with pytest.raises(MeasureError, match="off_current_corners"):
        doc_tables.read_run(build, "a run", doc_tables.CONFIGS)


def test_missing_bench_fails(build):
    shutil.rmtree(build / "signoff" / doc_tables.MODELS / "spec" / "noise")
    with pytest.raises(MeasureError, match="noise bench"):
        tables(build, "characteristics")


def test_garbled_figure_fails(build):
    log = build / "signoff" / doc_tables.MODELS / "spec" / "noise" / "fs_hot" / "run.log"
    log.write_text(log.read_text().replace("vn_10k_nv = ", "vn_10k_nv = n"))
    with pytest.raises(MeasureError, match="not a number"):
        tables(build, "characteristics")


def test_figure_missing_at_one_run_fails(build):
    log = build / "signoff" / doc_tables.MODELS / "spec" / "stability" / "slow_cold" / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("a0_0v3")))
    with pytest.raises(MeasureError, match="slow_cold.*a0_0v3_db"):
        tables(build, "stability")


@pytest.mark.parametrize("text, status", [(None, "No such file"), ("seconds = 1203\n", "no seconds"),
                                          ("seconds = 9\nstatus = 2\ncores = 8\ndate = x\n0m0s 0m0s\n1m0s 0m0s\n",
                                           "failed")])
def test_missing_failed_or_garbled_ci_times_fail(build, text, status):
    path = build / "ci_times.txt"
    path.unlink()
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=status):
        tables(build, "run")


@pytest.mark.parametrize("text, message", [
    (marked("run").replace("run (", "runs ("), "names no table"),
    (marked("run").replace("<!-- end of generated: run -->\n", ""), "no end marker"),
    ("<!-- end of generated: run -->\n", "without its start"),
])
def test_bad_markers_fail(build, text, message):
    with pytest.raises(MeasureError, match=message):
        doc_tables.rewrite(text, doc_tables.read_run(build, "a run", CONFIGS))


def test_text_outside_the_blocks_is_kept(build):
    text = "# TITLE\n\nprose 1.234\n" + marked("run") + "after\n"
    out = doc_tables.rewrite(text, doc_tables.read_run(build, "a run", CONFIGS))
    assert out.startswith("# TITLE\n\nprose 1.234\n<!-- generated: run") and out.endswith("-->\nafter\n")


def test_command_writes_nothing_when_a_table_fails(build, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(doc_tables, "CONFIGS", CONFIGS)
    page = tmp_path / "page.md"
    page.write_text(marked("run"))
    (build / "ci_times.txt").unlink()
    assert doc_tables.main([str(build), "a run", str(page)]) == 1
    assert page.read_text() == marked("run")
    assert "ci_times.txt" in capsys.readouterr().err


@pytest.mark.parametrize("first, second", [(0.4, 0.7), (0.7, 0.4)])
def test_overshoot_row_takes_the_largest_step_in_either_order(build, first, second):
    log = build / "signoff" / doc_tables.MODELS / "spec" / "stability" / "tt" / "run.log"
    text = log.read_text().replace("overshoot_0v3_mv = 0", f"overshoot_0v3_mv = {first}")
    log.write_text(text.replace("overshoot_1v3_mv = 0", f"overshoot_1v3_mv = {second}"))
    assert "| Largest overshoot of a 250 mV step | 0.70 mV | 0 mV | 0 mV | 0 mV |" in tables(build, "stability")
