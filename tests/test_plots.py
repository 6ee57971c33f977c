import pathlib
import shutil

import numpy as np
import pytest

from scripts import measure, plots
from scripts.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
LOOP_GAIN = CASES / "loop_gain.txt"

# Crossover and phase margin of each level in the case file, whose gain and phase run straight in log frequency
KNOWN_MARGINS = {"0v3": (1.5e6, 90 - 30 * np.log10(15)), "0v8": (2e6, 90 - 20 * np.log10(20)),
                 "1v3": (3e6, 90 - 10 * np.log10(30))}


def stability_run(build, table=LOOP_GAIN):
    """A run folder of the stability bench at tt, as signoff leaves it, with the given loop gain file."""
    folder = build / "firth_ladder.sim.stability" / "spec" / "stability" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n")
    (folder / "cells.spice").write_text("* The cells of bench stability\n* opamp\n.subckt opamp inp inn out\n.ends\n")
    shutil.copy(table, folder / "loop_gain.txt")
    return folder


# READING

def test_case_file_reads_by_column_name():
    data = plots.read_table(LOOP_GAIN, plots.LOOP_COLUMNS)
    assert list(data) == list(plots.LOOP_COLUMNS)
    assert len(data["frequency"]) == 13
    assert data["phase_0v3"][0] == pytest.approx(-90)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="loop_gain.txt"):
        plots.read_table(tmp_path / "loop_gain.txt", plots.LOOP_COLUMNS)


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError, match="columns"):
        plots.read_table(tmp_path / "empty.txt", plots.LOOP_COLUMNS)


@pytest.mark.parametrize("damage", ["header", "text", "short_row", "nan", "one_row", "backwards"])
def test_garbled_file_fails(tmp_path, damage):
    lines = LOOP_GAIN.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("phase_0v8", "phase_0v9")
    elif damage == "text":
        lines[5] = lines[5].replace("e+06", "e+0x")
    elif damage == "short_row":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif damage == "nan":
        lines[5] = lines[5].replace(lines[5].split()[2], "nan")
    elif damage == "one_row":
        lines = lines[:2]
    elif damage == "backwards":
        lines[5], lines[6] = lines[6], lines[5]
    path = tmp_path / "loop_gain.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        plots.read_table(path, plots.LOOP_COLUMNS)


def test_printed_figures_are_read_by_name(tmp_path):
    (tmp_path / "post.log").write_text("t_rise_us = 0.88686\nt_fall_us = 0.82671\nwarning: not a figure\n")
    assert measure.read_figures(tmp_path / "post.log") == {"t_rise_us": 0.88686, "t_fall_us": 0.82671}


@pytest.mark.parametrize("lines, source", [
    (["* The cells of bench noise", "* dac_array, extracted by Magic", "* opamp"], "schematic buffer, extracted array"),
    (["* The cells of bench noise", "* dac_array", "* opamp"], "schematic buffer, schematic array"),
    (["* The cells of bench stability", "* opamp"], "schematic buffer"),
])
def test_netlist_source_names_each_cell(tmp_path, lines, source):
    (tmp_path / "cells.spice").write_text("\n".join(lines) + "\n")
    assert plots.netlist_source(tmp_path / "cells.spice") == source


def test_netlist_without_known_cells_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench noise\n")
    with pytest.raises(MeasureError, match="names none"):
        plots.netlist_source(tmp_path / "cells.spice")


def test_run_of_another_corner_fails(tmp_path):
    folder = stability_run(tmp_path)
    (folder / "run.sp").write_text("* run at ss, 1.62 V, -40 C, res high, cap high\n")
    runs = plots.Runs(tmp_path, "test", *plots.load_config())
    with pytest.raises(MeasureError, match="not a run at tt"):
        runs.folder("stability", "tt")


def test_run_at_the_corner_is_found(tmp_path):
    folder = stability_run(tmp_path)
    runs = plots.Runs(tmp_path, "test", *plots.load_config())
    assert runs.folder("stability", "tt") == folder


# FIGURES

@pytest.mark.parametrize("level", plots.LEVELS)
def test_crossover_and_phase_margin_of_the_case_file(level):
    data = plots.read_table(LOOP_GAIN, plots.LOOP_COLUMNS)
    fc, margin = plots.crossover(data["frequency"], data[f"gain_{level}"], data[f"phase_{level}"])
    assert fc == pytest.approx(KNOWN_MARGINS[level][0], rel=1e-8)
    assert margin == pytest.approx(KNOWN_MARGINS[level][1], abs=1e-6)


def test_loop_gain_that_never_crosses_fails():
    frequency = np.logspace(1, 3, 5)
    with pytest.raises(MeasureError, match="0 dB"):
        plots.crossover(frequency, np.full(5, 20.0), np.full(5, -90.0))


def test_density_between_grid_points():
    frequency = np.array([1e3, 1e4, 1e5])
    density = np.array([300.0, 100.0, 60.0])
    assert plots.density_at(frequency, density, 1e4) == pytest.approx(100.0)
    assert plots.density_at(frequency, density, 10**3.5) == pytest.approx(np.sqrt(300.0 * 100.0))
    with pytest.raises(MeasureError, match="outside"):
        plots.density_at(frequency, density, 1e6)


# WHOLE SCRIPT

def test_loop_gain_plot_is_written(tmp_path):
    stability_run(tmp_path / "build")
    code = plots.main(["--run", "test run", "--build", str(tmp_path / "build"), "--out", str(tmp_path / "doc"),
                       "loop_gain"])
    assert code == 0
    assert (tmp_path / "doc" / "loop_gain.png").stat().st_size > 1000


def test_garbled_data_writes_no_plot(tmp_path, capsys):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(LOOP_GAIN.read_text()[:-200])
    stability_run(tmp_path / "build", garbled)
    code = plots.main(["--run", "test run", "--build", str(tmp_path / "build"), "--out", str(tmp_path / "doc"),
                       "loop_gain"])
    assert code == 1
    assert "error:" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_missing_run_writes_no_plot(tmp_path, capsys):
    stability_run(tmp_path / "build")
    code = plots.main(["--run", "test run", "--build", str(tmp_path / "build"), "--out", str(tmp_path / "doc")])
    assert code == 1
    assert "no run of bench settle" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def model_run(build, header="* tt sample 1", levels=None):
    folder = build / "firth_ladder.sim.model" / "spec" / "model" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header + "\n")
    (folder / "cells.spice").write_text("* dac_array, extracted by Magic\n* opamp\n")
    if levels is None:
        levels = np.concatenate([np.linspace(0.3, 1.3, 1024), np.linspace(0.3, 0.8, 1024)])
    np.savetxt(folder / "model_dc.txt", np.column_stack([np.arange(len(levels)), levels]))
    return folder


def test_model_plot_is_written(tmp_path):
    model_run(tmp_path / "build")
    code = plots.main(["--run", "test run", "--build", str(tmp_path / "build"), "--out", str(tmp_path / "doc"),
                       "model_transfer"])
    assert code == 0
    assert (tmp_path / "doc" / "model_transfer.png").stat().st_size > 1000


@pytest.mark.parametrize("header, levels", [("* tt sample 2", None), ("* tt sample 1", np.linspace(0.3, 1.3, 1024))])
def test_model_run_of_another_sample_or_short_fails(tmp_path, capsys, header, levels):
    model_run(tmp_path / "build", header, levels)
    code = plots.main(["--run", "test run", "--build", str(tmp_path / "build"), "--out", str(tmp_path / "doc"),
                       "model_transfer"])
    assert code == 1
    assert not (tmp_path / "doc").exists()


def function_run(build, end_early=False):
    from tests.test_post import function_wave

    folder = build / "firth_ladder.sim.function" / "spec" / "function" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n")
    (folder / "cells.spice").write_text("* dac_array, extracted by Magic\n* opamp\n")
    time, volts, steps = function_wave(wake_tau=0.4e-6, bump_mv=2.0)
    if end_early:
        keep = time < steps[-1][0]
        time, volts = time[keep], volts[keep]
    np.savetxt(folder / "function.txt", np.column_stack([time, volts]))
    (folder / "post.log").write_text("error_lsb = 0.2\npowerup_peak_mv = 2\nwakeup_us = 3.8\n")
    return folder


def test_function_plot_is_written(tmp_path):
    function_run(tmp_path / "build")
    code = plots.main(["--run", "test run", "--build", str(tmp_path / "build"), "--out", str(tmp_path / "doc"),
                       "function_walk"])
    assert code == 0
    assert (tmp_path / "doc" / "function_walk.png").stat().st_size > 1000


def test_function_run_cut_short_writes_no_plot(tmp_path, capsys):
    function_run(tmp_path / "build", end_early=True)
    code = plots.main(["--run", "test run", "--build", str(tmp_path / "build"), "--out", str(tmp_path / "doc"),
                       "function_walk"])
    assert code == 1
    assert "before the walk" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()
