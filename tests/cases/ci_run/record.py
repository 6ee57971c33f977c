"""Writes this folder's recorded CI run from the build folder of a CI run and the commit that it ran:
`python3 tests/cases/ci_run/record.py BUILD COMMIT`. It keeps the two reports without their input hashes, the
figure lines of every run folder's logs, each folder's .cmd files emptied, the first and last file times of each
folder (times.txt), the CI times file, and the configuration files of the commit. Everything else of the run is
left out. A test puts the times back on the files of a copy."""

import json
import pathlib
import re
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
FIGURE = re.compile(r"\s*\w+\s*=\s*\S+\s*")
CONFIGS = ("firth_ladder.toml", "firth_ladder.limits.toml", "dac_array.toml", "dac_array.limits.toml")


def main(build, commit):
    build = pathlib.Path(build)
    target = HERE / "build"
    shutil.rmtree(target, ignore_errors=True)
    signoff = build / "signoff"
    for config in ("firth_ladder", "dac_array"):
        report = json.loads((signoff / config / "report.json").read_text())
        report.pop("inputs", None)
        (target / "signoff" / config).mkdir(parents=True)
        (target / "signoff" / config / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    times = []
    runs = sorted(path.parent for path in signoff.glob("**/*.log.cmd") if "/spec/" in str(path))
    for run in sorted(set(runs)):
        files = [path for path in run.iterdir() if path.is_file()]
        stamps = [path.stat().st_mtime for path in files]
        folder = target / run.relative_to(build)
        folder.mkdir(parents=True, exist_ok=True)
        for command in run.glob("*.cmd"):
            (folder / command.name).write_text("")
        for log in ("run.log", "post.log", "command.log"):
            if (run / log).is_file():
                lines = [line for line in (run / log).read_text().splitlines() if FIGURE.fullmatch(line)]
                (folder / log).write_text("".join(line + "\n" for line in lines))
        times.append(f"{run.relative_to(build)} {min(stamps):.3f} {max(stamps):.3f}")
    (target / "times.txt").write_text("\n".join(times) + "\n")
    shutil.copy(build / "ci_times.txt", target / "ci_times.txt")
    for name in CONFIGS:
        text = subprocess.run(["git", "show", f"{commit}:signoff/{name}"], capture_output=True, text=True,
                              check=True).stdout
        (HERE / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
