import shutil
from pathlib import Path

import pytest

from puf import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
LOGIC, ORDER, RESET = logic.TESTBENCHES


def summary(testbench, name, status):
    return logic.read_summary(testbench, (CASES / name).read_text(), status)


def case_bench(top, unit="checks", figure="failures"):
    return logic.Testbench(top, (f"tests/cases/logic/{top}.sv",), unit, figure)


@pytest.fixture(scope="module", autouse=True)
def icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the PATH")


# KNOWN OUTPUTS

def test_clean_runs_give_zero():
    assert summary(LOGIC, "logic_pass.log", 0) == 0
    assert summary(ORDER, "order_pass.log", 0) == 0
    assert summary(RESET, "reset_pass.log", 0) == 0


def test_misses_give_their_count():
    assert summary(LOGIC, "logic_misses.log", logic.MISSES_STATUS) == 192
    assert summary(ORDER, "order_misses.log", logic.MISSES_STATUS) == 478
    assert summary(RESET, "reset_misses.log", logic.MISSES_STATUS) == 170


@pytest.mark.parametrize("testbench, name", [(RESET, "logic_pass.log"), (LOGIC, "order_pass.log"),
                                             (ORDER, "logic_pass.log")])
def test_one_testbench_does_not_read_another_line(testbench, name):
    with pytest.raises(logic.LogicError, match="no summary"):
        summary(testbench, name, 0)


def test_order_summary_with_the_figure_of_another_testbench_fails():
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.read_summary(ORDER, "puf_order_tb: 767 checks, 0 failures\n", 0)


# BROKEN OUTPUTS

@pytest.mark.parametrize("name", ["timed_out.log", "garbled.log", "garbled_unit.log", "twice.log", "no_checks.log"])
def test_broken_output_fails(name):
    with pytest.raises(logic.LogicError):
        summary(LOGIC, name, 0)


def test_missing_summary_fails():
    with pytest.raises(logic.LogicError, match="no summary"):
        logic.read_summary(LOGIC, "", 0)


@pytest.mark.parametrize("name, status", [("logic_pass.log", logic.MISSES_STATUS),
                                          ("logic_misses.log", 0),
                                          ("logic_pass.log", 1),
                                          ("timed_out.log", 2)])
def test_status_that_disagrees_or_reports_no_finish_fails(name, status):
    with pytest.raises(logic.LogicError):
        summary(LOGIC, name, status)


# COMPILE AND RUN

def test_finished_run_gives_its_count(tmp_path):
    assert logic.run_testbench(case_bench("finish_tb"), tmp_path) == 2
    assert (tmp_path / "finish_tb.log").read_text().startswith("finish_tb: 5 checks, 2 failures")


def test_run_out_of_events_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="no summary"):
        logic.run_testbench(case_bench("no_finish_tb"), tmp_path)


def test_fatal_after_a_clean_summary_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="status 1"):
        logic.run_testbench(case_bench("fatal_tb"), tmp_path)


def test_compile_error_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.run_testbench(case_bench("broken_tb"), tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.run_testbench(case_bench("absent_tb"), tmp_path)


def test_bench_without_its_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# PARAMETER FILES

def test_defines_reach_the_compile(tmp_path):
    defines = {"DEFAULT_PARAMS": tmp_path / "tt.txt", "SECOND_PARAMS": "build/fs.txt"}
    assert logic.run_testbench(case_bench("defines_tb"), tmp_path, defines=defines) == 0
    lines = (tmp_path / "defines_tb.log").read_text().splitlines()
    assert lines[:2] == [f"default {tmp_path / 'tt.txt'}", "second build/fs.txt"]


def test_without_defines_the_committed_files_stand(tmp_path):
    logic.run_testbench(case_bench("defines_tb"), tmp_path)
    assert (tmp_path / "defines_tb.log").read_text().startswith("default none\nsecond none\n")


def test_missing_parameter_file_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--default-params", str(tmp_path / "absent.txt")]) == 1
    assert "absent.txt does not exist" in capsys.readouterr().err
