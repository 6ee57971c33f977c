import math
import pathlib
import subprocess

import pytest

from scripts import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.8
VREFP = 0.65
VREFN = 0.15
LSB = 2 * (VREFP - VREFN) / 1024
CORNER_HZ = 1e3
LEAK_OHM = 10e6
LOAD_OHM = 1e6


def bench_lines(bench, first, last):
    """A bench's control lines from the one that starts with first to the next one that starts with last."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(first))
    stop = next(index for index, line in enumerate(lines) if index > start and line.startswith(last))
    return lines[start:stop + 1]


def rejection_lines():
    return bench_lines("noise.sp", "ac dec 10 100 1meg", "print psrr_1k_db psrr_100k_db")


def step_lines():
    return bench_lines("powerup.sp", "tran 100n 6u 0 100n", "print supply_step_lsb")


def leakage_lines():
    return bench_lines("power.sp", "alter von dc = 0", "print off_leakage_ua")


def run_deck(tmp_path, title, circuit, control):
    deck = [title] + circuit + [".control"] + control + [".endc", ".end"]
    (tmp_path / "reading.sp").write_text("\n".join(deck) + "\n")
    return subprocess.run(["ngspice", "-b", "reading.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)


def clean_figures(result):
    assert result.returncode == 0, result.stderr[-500:]
    assert "error" not in (result.stdout + result.stderr).lower(), result.stderr[-500:]
    return measure.read_figures_text(result.stdout)


# SUPPLY REJECTION

def low_pass():
    capacitance = 1 / (2 * math.pi * CORNER_HZ * 1e3)
    return ["vsup in 0 dc 0 ac 1", "rfilter in out 1k", f"cfilter out 0 {capacitance:.6e}"]


def test_rejection_reading_of_a_low_pass(tmp_path):
    figures = clean_figures(run_deck(tmp_path, "supply rejection of a 1 kHz low-pass", low_pass(), rejection_lines()))
    expected_1k = 10 * math.log10(1 + (1e3 / CORNER_HZ) ** 2)
    expected_100k = 10 * math.log10(1 + (1e5 / CORNER_HZ) ** 2)
    assert expected_1k == pytest.approx(3.01, rel=0.01)
    assert expected_100k == pytest.approx(40.0, rel=0.01)
    assert figures["psrr_1k_db"] == pytest.approx(expected_1k, rel=0.01)
    assert figures["psrr_100k_db"] == pytest.approx(expected_100k, rel=0.01)


def test_rejection_reading_refuses_a_grid_without_its_frequencies(tmp_path):
    lines = [line.replace("dec 10 100 1meg", "dec 7 100 1meg") for line in rejection_lines()]
    assert lines != rejection_lines()
    result = run_deck(tmp_path, "supply rejection on a wrong grid", low_pass(), lines)
    assert "error: the rejection grid misses 1 kHz or 100 kHz" in result.stdout


# SUPPLY STEP

# The pin settles from 1.25 V to 1.3 V before 1 us, so that a level or window read from the start shows up.
@pytest.mark.parametrize("excursions, expected_lsb", [
    ([(2.0, 1.31), (4.5, 1.296)], 10e-3 / LSB),
    ([(2.0, 1.288), (4.5, 1.305)], 12e-3 / LSB),
    ([(2.0, 1.3), (4.5, 1.3)], 0.0),
], ids=["rise_larger", "dip_larger", "still"])
def test_step_reading_of_a_known_pin(tmp_path, excursions, expected_lsb):
    points = ["0 1.25 0.5u 1.3"]
    for start_us, level in excursions:
        points.append(f"{start_us - 0.5}u 1.3 {start_us}u {level} {start_us + 0.5}u {level} {start_us + 1}u 1.3")
    circuit = [f"vpos refp_source 0 dc {VREFP}", f"vneg refn_source 0 dc {VREFN}",
               f"vout out 0 pwl({' '.join(points)})"]
    figures = clean_figures(run_deck(tmp_path, "supply step of a known pin", circuit, step_lines()))
    assert LSB == pytest.approx(0.9766e-3, rel=1e-4)
    assert figures["supply_step_lsb"] == pytest.approx(expected_lsb, rel=0.01, abs=1e-3)


# OFF AND HIGH IMPEDANCE

def pin_stand_in(push_amps):
    """The power bench's sources and pin switch around a pin held by 200 Ohm while hiz is low, and left at 10 MOhm
    to vss with push_amps into it while hiz is high."""
    return [
        f"vsup vdd 0 dc {VDD}", f"rsup vdd 0 {LOAD_OHM:g}",
        f"vpos refp_source 0 dc {VREFP}", f"rpos refp_source 0 {LOAD_OHM:g}",
        f"vneg refn_source 0 dc {VREFN}", f"rneg refn_source 0 {LOAD_OHM:g}",
        f"von on 0 dc {VDD}",
        "vhiz hiz 0 pwl(0 0 1 0)",
        "iprobe 0 out pwl(0 0 1 0)",
        "vpin pin_drive 0 pwl(0 0 1 0)",
        "spin out pin_drive pin_close 0 pin_switch",
        "vpin_close pin_close 0 pwl(0 0 1 0)",
        ".model pin_switch sw vt=0.5 vh=0 ron=1 roff=1e15",
        "shold out 0 0 hiz hold_switch",
        ".model hold_switch sw vt=-0.9 vh=0 ron=200 roff=1e15",
        "sleak out 0 hiz 0 leak_switch",
        f".model leak_switch sw vt=0.9 vh=0 ron={LEAK_OHM:g} roff=1e15",
        f"bpush 0 out i = {push_amps:g} * u(v(hiz) - 0.9)",
    ]


@pytest.mark.parametrize("push_amps", [50e-9, 300e-9], ids=["vdd_larger", "zero_larger"])
def test_off_and_leakage_readings_of_a_stand_in(tmp_path, push_amps):
    result = run_deck(tmp_path, "off and high-impedance pin stand-in", pin_stand_in(push_amps), leakage_lines())
    figures = clean_figures(result)

    # Off currents and held pin
    assert figures["off_vdd_na"] == pytest.approx(VDD / LOAD_OHM * 1e9, rel=0.01)
    assert figures["off_vrefp_na"] == pytest.approx(VREFP / LOAD_OHM * 1e9, rel=0.01)
    assert figures["off_vrefn_na"] == pytest.approx(VREFN / LOAD_OHM * 1e9, rel=0.01)
    assert figures["off_current_ua"] == pytest.approx((VDD + VREFP + VREFN) / LOAD_OHM * 1e6, rel=0.01)
    assert figures["off_out_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["hold_ohm"] == pytest.approx(200, rel=0.01)

    # Leakage, as current into the pin
    leak_0v = -push_amps
    leak_vdd = VDD / LEAK_OHM - push_amps
    assert figures["leak_0v_na"] == pytest.approx(leak_0v * 1e9, rel=0.01)
    assert figures["leak_vdd_na"] == pytest.approx(leak_vdd * 1e9, rel=0.01)
    assert figures["off_leakage_ua"] == pytest.approx(max(abs(leak_0v), abs(leak_vdd)) * 1e6, rel=0.01)


# A failed meas leaves pin_amps at 1 A, which must reach the figure as 1e6 uA and fail its 1 uA row.
def test_leakage_reading_without_a_pin_source(tmp_path):
    circuit = [line for line in pin_stand_in(50e-9) if not line.startswith("vpin ")]
    result = run_deck(tmp_path, "pin stand-in without its pin source", circuit, leakage_lines())
    assert "error" in (result.stdout + result.stderr).lower()
    figures = measure.read_figures_text(result.stdout)
    assert figures["off_leakage_ua"] == pytest.approx(1e6)


def test_leakage_reading_with_a_failed_meas(tmp_path):
    lines = [line.replace("i(vpin)", "i(vmissing)") for line in leakage_lines()]
    assert lines != leakage_lines()
    result = run_deck(tmp_path, "pin stand-in with a failed meas", pin_stand_in(50e-9), lines)
    figures = measure.read_figures_text(result.stdout)
    assert figures["leak_0v_na"] == pytest.approx(-1e9)
    assert figures["leak_vdd_na"] == pytest.approx(-1e9)
    assert figures["off_leakage_ua"] == pytest.approx(1e6)
