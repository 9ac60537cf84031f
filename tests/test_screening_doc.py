import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

import screening_doc  # noqa: E402
from puf import screening  # noqa: E402

CASES = ROOT / "tests" / "cases" / "screening"
RECORD = CASES / "record"
SCRIPT = ROOT / "scripts" / "screening_doc.py"
RUN = "commit abc1234, 2027-01-05"


def write(tmp_path, *extra, record=RECORD):
    out = tmp_path / "doc" / "screening.md"
    result = subprocess.run([sys.executable, str(SCRIPT), "--record", str(record), "--out", str(out), "--run", RUN,
                             *extra], capture_output=True, text=True, check=False)
    return result, out


def rows(text):
    return {line.split(" | ")[0].lstrip("| "): line for line in text.splitlines() if line.startswith("| ")}


def test_note_of_the_small_record(tmp_path):
    result, out = write(tmp_path, "--corners", "tt", "ss", "--seeds", "2")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("<!-- Written by scripts/screening_doc.py from the record in ")
    assert lines[1] == "# Screening by tilted enrollments"
    assert "written by scripts/screening_doc.py from the screening record" in lines[3]
    table = rows(text)
    assert table["tt"] == ("| tt | 1.00 | 2 | 236 | 242.5 | 7 | 20 | 3 of 485 | 4 of 512 | 0.175 (tt seed 1) "
                           "| 0.664% |")
    assert table["ss"] == ("| ss | 1.50 | 2 | 250 | 251.0 | 4 | 6 | 1 of 502 | 2 of 512 | 0.045 (ss seed 1) "
                           "| 0.213% |")
    assert table["tt seed 1"] == "| tt seed 1 | 1.00 | 249 | 7 | 7 | 1 | 1 | 1 | 3 | 3 | 4 | 0.175 |"
    assert table["Worst corner"] == "| Worst corner | tt |"
    # (3 + 0.2219) / 485 needs t = 14 by a rational sum of the tail
    assert table["t for 1e-9, BCH code of length 255"].endswith("| 14 |")
    assert table["Syndrome bits, 8t"].endswith("| 112 |")
    assert table["Ones among the kept reference bits of every die"].endswith("| 740 of 987 (74.97%) |")
    assert table["Kept cells, least of any die"].endswith("| 236 (tt seed 2) |")
    # 236 x -log2(740 / 987) - 112
    assert table["Min-entropy left after 8t"].endswith("| -13.9 bits |")
    assert "above the 0.3% of the key budget, so the budget is not met" in text
    assert "short of a 128-bit key" in text
    assert "measured in its own tilt enrollments" in text
    assert "- tt seed 1: masked with the bracket above I_TILT_eff, (1, 0)" in text
    assert "- tt seed 1: kept with the bracket below I_TILT_eff, (1, 5)" in text
    assert "1 of the masked cells read 0 under the tilt toward 1" in text
    # The 95% limit of 3 errors in 485 kept cells is 1.591%, plus 0.2219 / 485 of noise.
    assert table["Upper limit of the kept-cell error rate"].endswith("| 1.637% |")
    assert table["Environmental errors among its kept cells"].endswith("| 3 of 485 |")


def test_every_table_names_the_run(tmp_path):
    result, out = write(tmp_path, "--corners", "tt", "ss", "--seeds", "2")
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    headers = [index for index, line in enumerate(lines)
               if line.startswith("| ") and lines[index + 1].startswith("|---")]
    assert len(headers) == 5
    for index in headers:
        assert lines[index - 2].startswith(f"Figures of run {RUN}")


@pytest.mark.parametrize("corners", [["tt", "ss"], ["ss", "tt"]])
def test_worst_corner_in_both_orders(tmp_path, corners):
    result, out = write(tmp_path, "--corners", *corners, "--seeds", "2")
    assert result.returncode == 0, result.stderr
    assert "The worst corner is tt, with a kept-cell error rate of 0.664%." in out.read_text()


def test_rate_within_the_budget():
    corners = screening.read_record(RECORD, corners=("ss",), seeds=2)
    text = screening_doc.format_note(corners, "record", RUN)
    assert "The worst corner is ss, with a kept-cell error rate of 0.213%. This is within the 0.3%" in text
    assert "not met" not in text
    assert "fewer than the 225" not in text


def test_missing_file_fails_and_writes_nothing(tmp_path):
    result, out = write(tmp_path, "--corners", "tt", "--seeds", "1", record=CASES / "record_missing")
    assert result.returncode == 1
    assert "no tilt_zero.txt" in result.stderr
    assert not out.exists()


def test_garbled_line_fails(tmp_path):
    result, out = write(tmp_path, "--corners", "tt", "--seeds", "1", record=CASES / "record_garbled")
    assert result.returncode == 1
    assert "cells_ref.txt:41: '0.9q' is not a number" in result.stderr
    assert not out.exists()


def test_missing_corner_fails(tmp_path):
    result, out = write(tmp_path, "--corners", "tt", "ss", "ff", "--seeds", "2")
    assert result.returncode == 1
    assert "no folder for corner ff" in result.stderr
    assert not out.exists()


def test_whole_record_needs_every_corner_and_seed(tmp_path):
    result, out = write(tmp_path)
    assert result.returncode == 1
    assert "corner tt is incomplete" in result.stderr
    assert not out.exists()


def test_run_must_be_named(tmp_path):
    out = tmp_path / "screening.md"
    result = subprocess.run([sys.executable, str(SCRIPT), "--record", str(RECORD), "--out", str(out)],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 2
    assert not out.exists()


def test_too_few_kept_cells_are_named():
    corners = screening.read_record(RECORD, corners=("tt", "ss"), seeds=2)
    worst, _, _, budget = screening_doc.key_figures(corners)
    assert "fewer than the 225 that the key budget asks for" in screening_doc.verdicts(worst, 224, budget)
    assert "fewer than" not in screening_doc.verdicts(worst, 225, budget)


def test_tilt_above_the_top_step_is_named(tmp_path):
    record = tmp_path / "record"
    shutil.copytree(RECORD, record)
    for seed in (1, 2):
        (record / "ss" / f"seed_{seed}" / "tilt.txt").write_text("i_tilt_eff_a 3e-9\n")
    text = screening_doc.format_note(screening.read_record(record, corners=("ss",), seeds=2), "record", RUN)
    assert "below I_TILT_eff at ss seed 1 (249), ss seed 2 (252)" in text
    assert "above the bisection's top step" in text


def test_tilt_range_of_a_corner_is_shown(tmp_path):
    record = tmp_path / "record"
    shutil.copytree(RECORD, record)
    (record / "ss" / "seed_2" / "tilt.txt").write_text("i_tilt_eff_a 1.4e-9\n")
    text = screening_doc.format_note(screening.read_record(record, corners=("ss",), seeds=2), "record", RUN)
    assert rows(text)["ss"].startswith("| ss | 1.40 to 1.50 | 2 |")
    assert "### ss, I_TILT_eff 1.40 to 1.50 nA" in text
