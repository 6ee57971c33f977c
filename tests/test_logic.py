import sys

import pytest

from scripts import logic


# READING COUNTS

def test_count_is_read_among_other_lines():
    text = "mismatch in random sequence at check 12\nfailures = 3\nunknowns = 0\n"
    assert logic.read_count(text, "failures") == 3
    assert logic.read_count(text, "unknowns") == 0


@pytest.mark.parametrize("text", ["", "unknowns = 0\n", "max_failures = 0\n", "# failures = 0\n", "failures=0\n"])
def test_missing_count_fails(text):
    with pytest.raises(logic.LogicError, match="0 lines"):
        logic.read_count(text, "failures")


@pytest.mark.parametrize("value", ["", "x", "-1", "1.5", "nan", "0 of 40", "2e3"])
def test_garbled_count_fails(value):
    with pytest.raises(logic.LogicError, match="no count"):
        logic.read_count(f"failures = {value}\n", "failures")


def test_repeated_count_fails():
    with pytest.raises(logic.LogicError, match="2 lines"):
        logic.read_count("failures = 0\nfailures = 0\n", "failures")


# RESET TEST OUTPUT

def test_reset_test_gives_its_unknown_count():
    assert logic.reset_unknowns("2 unknown lines in reset at 7: x\nset_lines = 0\nunknowns = 2\n") == 2


def test_set_line_in_reset_fails_even_without_unknowns():
    with pytest.raises(logic.LogicError, match="3 output bits read 1"):
        logic.reset_unknowns("set_lines = 3\nunknowns = 0\n")


@pytest.mark.parametrize("text", ["unknowns = 0\n", "set_lines = x\nunknowns = 0\n", "set_lines = 0\n"])
def test_reset_test_output_missing_a_count_fails(text):
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns(text)


# RUNNING TOOLS

def test_output_of_a_clean_run_is_returned(tmp_path):
    output = logic.run([sys.executable, "-c", "print('failures = 0')"], tmp_path / "run.log")
    assert logic.read_count(output, "failures") == 0
    assert "failures = 0" in (tmp_path / "run.log").read_text()


def test_failed_run_fails_even_with_a_count(tmp_path):
    script = "import sys; print('failures = 0'); sys.exit(3)"
    with pytest.raises(logic.LogicError, match="exited with 3"):
        logic.run([sys.executable, "-c", script], tmp_path / "run.log")


def test_missing_tool_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="could not start"):
        logic.run([tmp_path / "nowhere"], tmp_path / "run.log")


# WHOLE RUNNER

def test_failed_part_prints_no_figure_and_exits_nonzero(tmp_path, monkeypatch, capsys):
    def broken(folder):
        raise logic.LogicError("verilator exited with 1")

    monkeypatch.setitem(logic.PARTS, "failures", broken)
    monkeypatch.setitem(logic.PARTS, "unknowns", lambda folder: 0)
    assert logic.main(["logic", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "failures" not in printed.out
    assert "unknowns = 0" in printed.out
    assert "verilator exited with 1" in printed.err


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["logic"]) == 2
