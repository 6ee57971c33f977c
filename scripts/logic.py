"""Logic figures of dac_ctrl for signoff. Run in the project's root as `python3 -m scripts.logic [FOLDER]`."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dac_ctrl.sv"
BENCH = ROOT / "benches" / "logic" / "dac_ctrl_bench.cpp"
RESET_TEST = ROOT / "benches" / "logic" / "dac_ctrl_reset.sv"


class LogicError(RuntimeError):
    pass


def read_count(text, name):
    """The count printed once as 'name = N' on a line of its own."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"{len(values)} lines of {name} in the output, where one was expected")
    if not re.fullmatch(r"[0-9]+", values[0].strip()):
        raise LogicError(f"{name} reads {values[0]!r}, which is no count")
    return int(values[0])


def run(command, log, cwd=None):
    """Stdout of a tool that must exit 0, with its whole output kept in log."""
    # An empty OBJCACHE keeps ccache out of Verilator's make, so every run compiles afresh.
    environment = dict(os.environ, OBJCACHE="")
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]} could not start: {error}") from None
    pathlib.Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise LogicError(f"{pathlib.Path(str(command[0])).name} exited with {result.returncode} (log {log})\n{tail}")
    return result.stdout


def verilator_failures(folder):
    build = folder / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    run(["verilator", "--cc", "--exe", "--build", "-j", "2", "-Wall", "--top-module", "dac_ctrl",
         "--Mdir", build, "-o", "dac_ctrl_bench", RTL, BENCH], folder / "verilator_build.log")
    output = run([build / "dac_ctrl_bench"], folder / "verilator_bench.log", cwd=folder)
    return read_count(output, "failures")


def icarus_unknowns(folder):
    compiled = folder / "dac_ctrl_reset.vvp"
    compiled.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-s", "dac_ctrl_reset", "-o", compiled, RTL, RESET_TEST], folder / "icarus_build.log")
    output = run(["vvp", "-N", compiled], folder / "icarus_reset.log", cwd=folder)
    return reset_unknowns(output)


def reset_unknowns(output):
    """Unknown output bits of the reset test, which must also have found every line at 0 where it must be off."""
    set_lines = read_count(output, "set_lines")
    if set_lines:
        raise LogicError(f"{set_lines} output bits read 1 in the reset test where reset or the registered en and hiz "
                         "require 0")
    return read_count(output, "unknowns")


PARTS = {"failures": verilator_failures, "unknowns": icarus_unknowns}


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m scripts.logic [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no build folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    status = 0
    for name, part in PARTS.items():
        try:
            print(f"{name} = {part(folder)}", flush=True)
        except LogicError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
