# Recorded CI run

A small copy of the CI run of commit fa6397c (`bash .ci/run` on a fresh clone beside ../shared, 2026-12-21), for the
test of scripts/doc_tables.py. record.py wrote everything under build/ and the four configuration files, which are
those of commit fa6397c. The logs hold only their figure lines, and the .cmd files are empty; times.txt holds each
run folder's first and last file times.

build/ci_times.txt is the one file not written by a CI run: .ci/run did not yet write it at that commit. It was typed
from the `time` output of that run (1203 s, 97 minutes 30 s of user time). The system time was not recorded and is
written as 0.
