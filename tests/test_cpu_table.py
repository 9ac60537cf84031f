import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cpu_table"
SCRIPT = ROOT / "scripts" / "cpu_table.py"

sys.path.insert(0, str(ROOT / "scripts"))
import cpu_table  # noqa: E402


def case_times(name):
    """The file times that tests/cases/cpu_table/make_cases.py gave the tree."""
    root = CASES / name
    entries = {}
    for line in (root / "times.tsv").read_text().splitlines():
        if line.startswith("#") or line.startswith("path\t"):
            continue
        path, birth, mtime = line.split("\t")
        entries[(root / path).resolve()] = (None if birth == "-" else float(birth), float(mtime))
    return lambda path: entries[Path(path).resolve()]


def benches(name):
    return {bench.name: bench for bench in cpu_table.read_benches(CASES / name, case_times(name))}


def rows(text):
    cells = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| Bench"):
            parts = [part.strip() for part in line.strip("|").split("|")]
            cells[parts[0]] = parts[1:]
    return cells


# KNOWN RUN

def test_deck_runs_add_their_post_and_fall_back_to_the_cmd_file():
    resolve = benches("good")["resolve"]
    seconds = {point.name: point.seconds for point in resolve.points}
    assert seconds == pytest.approx({"ff": 120, "ss_sample_1": 99.25, "tt": 100})
    assert resolve.seconds == pytest.approx(319.25)
    assert resolve.simulations == 3


def test_command_runs_count_their_ngspice_runs_not_the_command():
    reenroll = benches("good")["reenroll"]
    assert [point.seconds for point in reenroll.points] == pytest.approx([180, 210])
    assert reenroll.simulations == 6
    assert reenroll.seconds == pytest.approx(390)


def test_commands_of_other_tools_are_timed_by_their_own_log(tmp_path):
    times = {}
    for bench, start, end in (("logic", 10.0, 12.5), ("flow", 20.0, 160.0)):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("figure = 0\n")
        times[(folder / "command.log").resolve()] = (start, end)
    found = {bench.name: bench for bench in cpu_table.read_benches(tmp_path, lambda path: times[Path(path).resolve()])}
    assert found["logic"].seconds == pytest.approx(2.5)
    assert found["flow"].seconds == pytest.approx(140.0)
    assert found["flow"].simulations == 0


def test_largest_run_in_both_orders():
    found = benches("good")
    assert found["resolve"].points[0].seconds == pytest.approx(120)
    assert found["resolve"].largest == pytest.approx(120)
    assert found["reenroll"].points[-1].seconds == pytest.approx(210)
    assert found["reenroll"].largest == pytest.approx(210)


def test_table_of_the_known_run():
    budgets = cpu_table.read_budgets(CASES / "budget.tsv")
    wall = cpu_table.wall_seconds(CASES / "good", case_times("good"))
    assert wall == pytest.approx((2153, None))
    text, problems = cpu_table.table("puf", list(benches("good").values()), budgets, wall)
    assert problems == []
    cells = rows(text)
    assert cells["reenroll"] == ["2", "6", "390", "210", "180", "360"]
    assert cells["resolve"] == ["3", "3", "319", "120", "100", "300"]
    assert cells["standby"] == ["1", "1", "114", "114", "150", "150"]
    assert cells["total"] == ["6", "10", "823", "", "", "810"]
    assert "Wall time of puf: 2153 s." in text
    assert "missing" not in text


# MISSING AND GARBLED INPUTS

def test_broken_runs_are_printed_as_missing():
    found = benches("broken")
    assert found["resolve"].seconds is None and found["resolve"].largest is None
    assert found["reenroll"].seconds is None
    assert found["rowread"].seconds == pytest.approx(180)

    budgets = cpu_table.read_budgets(CASES / "budget.tsv")
    wall = cpu_table.wall_seconds(CASES / "broken", case_times("broken"))
    text, problems = cpu_table.table("puf", list(found.values()), budgets, wall)
    cells = rows(text)
    assert cells["resolve"][2:4] == ["missing", "missing"]
    assert cells["reenroll"][2:4] == ["missing", "missing"]
    assert cells["rowread"][4:] == ["no budget", "no budget"]
    assert cells["total"][2] == "missing" and cells["total"][5] == "missing"
    joined = "\n".join(problems)
    for cause in ("resolve/ss/run.log is missing", "resolve/tt/run.log is empty",
                  "reenroll/ff: the command left no ngspice run", "written before it was created",
                  "rowread has no budget"):
        assert cause in joined


def test_missing_folders_fail(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.read_benches(tmp_path / "nowhere")
    (tmp_path / "spec").mkdir()
    with pytest.raises(cpu_table.TableError):
        cpu_table.read_benches(tmp_path)
    seconds, problem = cpu_table.wall_seconds(tmp_path)
    assert seconds is None and "report.json is missing" in problem


def test_garbled_report_fails():
    with pytest.raises(cpu_table.TableError, match="not JSON"):
        cpu_table.wall_seconds(CASES / "garbled", case_times("garbled"))


@pytest.mark.parametrize("name, cause", [
    ("budget_bad_header.tsv", "first line"),
    ("budget_bad_number.tsv", "not a number"),
    ("budget_duplicate.tsv", "listed twice"),
    ("budget_short_line.tsv", "expected a bench"),
    ("budget_zero.tsv", "positive"),
    ("budget_no_reason.tsv", "expected a bench"),
    ("budget_absent.tsv", "does not exist"),
])
def test_bad_budget_files_fail(name, cause):
    with pytest.raises(cpu_table.TableError, match=cause):
        cpu_table.read_budgets(CASES / name)


def test_committed_budget_file_reads():
    budgets = cpu_table.read_budgets(cpu_table.BUDGET_FILE)
    assert budgets["resolve"] == 100 and budgets["readout"] == 500 and budgets["model"] == 250


# FILE TIMES AND THE COMMAND

def test_run_time_from_the_file_system(tmp_path):
    log = tmp_path / "run.log"
    (tmp_path / "run.log.cmd").write_text("ngspice -b run.sp\n")
    os.utime(tmp_path / "run.log.cmd", (time.time() - 1000,) * 2)
    log.write_text("Circuit: * run\n")
    birth = cpu_table.birth_time(log)
    assert birth is not None, "the file system keeps no creation time"
    os.utime(log, (birth + 37, birth + 37))
    seconds, problem = cpu_table.job_seconds(log, cpu_table.file_times)
    assert problem is None
    assert seconds == pytest.approx(37, abs=0.01)


def test_command_prints_missing_and_exits_non_zero():
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "broken"), "--budget", str(CASES / "budget.tsv")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "| resolve | 3 | 3 | missing | missing | 100 | 300 |" in result.stdout
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "good"), "--budget",
                             str(CASES / "budget_bad_number.tsv")], capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == "" and "not a number" in result.stderr
