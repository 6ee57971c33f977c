import pathlib
import re
import subprocess

import pytest

from scripts import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
KELVIN = 300.15
BOLTZMANN = 1.380649e-23


def reading_lines():
    """The noise bench's control lines from its noise analysis to the printed figures."""
    lines = (ROOT / "benches" / "noise.sp").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("noise v(out) vpos"))
    stop = next(index for index, line in enumerate(lines) if line.startswith("print vn_1k_nv vn_10k_nv"))
    return lines[start:stop + 1]


def read_noise(folder, title, circuit):
    """The bench's noise reading on a small circuit at 27 C, which must run without an error."""
    deck = [title, "vpos in 0 dc 0 ac 1", *circuit, ".temp 27", ".control", "op"] + reading_lines() + [".endc", ".end"]
    (folder / "reading.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "reading.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr[-500:]
    assert "error" not in (result.stdout + result.stderr).lower()
    return measure.read_figures_text(result.stdout)


def test_noise_reading_of_a_resistor(tmp_path):
    figures = read_noise(tmp_path, "noise reading of one 10 kOhm resistor", ["rtest in out 10k"])
    expected = (4 * BOLTZMANN * KELVIN * 10e3) ** 0.5 * 1e9
    assert expected == pytest.approx(12.9, rel=0.01)
    assert figures["vn_10k_nv"] == pytest.approx(expected, rel=0.01)
    assert figures["vn_1k_nv"] == pytest.approx(expected, rel=0.01)


def test_noise_reading_of_an_rc_low_pass(tmp_path):
    """10 kOhm into 1.59 nF has its corner at 10.0 kHz, where it reads 12.9 / sqrt(2) = 9.10 nV/rtHz; the grid's
    points beside it read 10.1 (7.94 kHz) and 8.0 nV/rtHz (12.6 kHz)."""
    figures = read_noise(tmp_path, "noise reading of an RC low pass", ["rtest in out 10k", "ctest out 0 1.59n"])
    assert figures["vn_10k_nv"] == pytest.approx(9.10, abs=0.05)
    assert figures["vn_1k_nv"] == pytest.approx(12.8, abs=0.1)


def test_noise_reading_refuses_a_grid_without_10_khz(tmp_path):
    lines = [re.sub(r"dec 10 100 100k", "dec 7 100 100k", line) for line in reading_lines()]
    deck = ["noise reading on a wrong grid", "vpos in 0 dc 0 ac 1", "rtest in out 10k", ".control", "op"] + lines + [
        ".endc", ".end"]
    (tmp_path / "grid.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "grid.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert "error: the noise grid misses 1 kHz or 10 kHz" in result.stdout
