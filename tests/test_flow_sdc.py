import os
import re
import shlex
import subprocess
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parent.parent / "flow"
CONFIG = FLOW / "config.mk"
FINAL = FLOW / "final.tcl"
DERATE = {"-early": 0.95, "-late": 1.05}


class SdcError(Exception):
    pass


def make_variable(name):
    """A variable of the flow's settings, as the stock flow's make sees them."""
    rule = f"show-{name}: ; @echo $({name})"
    # Flags of a calling make would add its directory lines to the output.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(
        ["make", "-s", "--no-print-directory", "-f", str(CONFIG), f"DESIGN_CONFIG={CONFIG}", "--eval", rule,
         f"show-{name}"],
        cwd=FLOW, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if result.returncode != 0:
        raise SdcError(f"make could not read {name}: {result.stderr.strip()}")
    return result.stdout.strip()


def final_sdc_variable(text):
    """The environment variable whose SDC the final timing reads."""
    names = re.findall(r"^\s*read_sdc\s+\$::env\((\w+)\)\s*$", text, re.MULTILINE)
    if len(names) != 1:
        raise SdcError(f"final timing has {len(names)} read_sdc lines from the environment, where one was expected")
    return names[0]


def derates(text):
    """Early and late derate of an SDC, each from exactly one global set_timing_derate line."""
    found = {}
    for line in text.splitlines():
        words = shlex.split(line.split("#", 1)[0])
        if not words or words[0] not in ("set_timing_derate", "reset_timing_derate"):
            continue
        if words[0] == "reset_timing_derate" or len(words) != 3 or words[1] not in DERATE:
            raise SdcError(f"derate line not of the form 'set_timing_derate -early|-late VALUE': {line.strip()}")
        if words[1] in found:
            raise SdcError(f"{words[1]} derate set twice")
        try:
            found[words[1]] = float(words[2])
        except ValueError:
            raise SdcError(f"{words[1]} derate reads {words[2]!r}") from None
    missing = set(DERATE) - set(found)
    if missing:
        raise SdcError(f"no {' or '.join(sorted(missing))} derate")
    return found


def check_derates(text):
    found = derates(text)
    for side, value in DERATE.items():
        if found[side] != pytest.approx(value, abs=1e-9):
            raise SdcError(f"{side} derate is {found[side]}, not {value}")


# THE FLOW'S OWN SDC

def test_every_sdc_the_flow_reads_holds_both_derates():
    variables = ["SDC_FILE", final_sdc_variable(FINAL.read_text())]
    for name in variables:
        path = Path(make_variable(name))
        assert path.is_file(), f"{name} names {path}, which is no file"
        check_derates(path.read_text())


def test_final_timing_reads_the_sdc_of_the_settings():
    assert final_sdc_variable(FINAL.read_text()) == "DAC_CTRL_SDC"
    assert Path(make_variable("DAC_CTRL_SDC")) == FLOW / "constraint.sdc"


# CHECKER

GOOD = "create_clock -name clk -period 20 [get_ports clk]\nset_timing_derate -early 0.95\nset_timing_derate -late 1.05\n"


def test_both_derates_are_read():
    assert derates(GOOD) == {"-early": 0.95, "-late": 1.05}
    check_derates(GOOD)


@pytest.mark.parametrize("old, new", [
    ("set_timing_derate -early 0.95\n", ""),
    ("set_timing_derate -late 1.05\n", ""),
    ("set_timing_derate -late 1.05", "# set_timing_derate -late 1.05"),
    ("-late 1.05", "-late 1.5"),
    ("-late 1.05", "-late 1.10"),
    ("-early 0.95", "-early 0.9"),
    ("-early 0.95", "-early 1.05"),
    ("-late 1.05", "-late 0.95"),
    ("-late 1.05", "-late x"),
    ("-late 1.05", "-late 1.05 -cell_delay"),
    ("-late 1.05\n", "-late 1.05\nset_timing_derate -late 1.0\n"),
    ("-late 1.05\n", "-late 1.05\nreset_timing_derate\n"),
])
def test_missing_or_other_derate_fails(old, new):
    with pytest.raises(SdcError):
        check_derates(GOOD.replace(old, new))


def test_missing_settings_variable_fails():
    with pytest.raises(SdcError):
        final_sdc_variable("read_sdc build/constraint.sdc\n")
