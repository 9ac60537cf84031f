from pathlib import Path

import pytest

import math
import shutil

import numpy as np

from puf.resolve_files import (ResolveFileError, read_bisection, read_cells, read_loop, read_noise,
                               read_timing, read_waves)

GOOD = Path(__file__).parent / "cases" / "resolve_good"


def cell_text(cells=None, extra=()):
    cells = cells if cells is not None else [(row, column) for row in range(16) for column in range(16)]
    lines = [f"{row} {column} 1e-3 1.7" for row, column in cells]
    return "\n".join(lines + list(extra)) + "\n"


def write(tmp_path, text, name="cells.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# GOOD FILES

def test_cells_are_placed_by_row_and_column():
    table = read_cells(GOOD / "cells_corner.txt")
    assert table.split_pre[2 * 16 + 5] == pytest.approx(0.17 * 1.037)
    assert table.split_pre[5 * 16 + 2] == pytest.approx(0.17 * 1.082)
    assert table.split_pre[8 * 16 + 2] == pytest.approx(0.17 * 1.130)
    assert table.split_pre[7] == pytest.approx(-0.17 * 1.007)
    assert table.final[8 * 16 + 2] == pytest.approx(1.7)
    assert table.final[0] == pytest.approx(1.7)
    assert table.final[255] == pytest.approx(1.7)
    assert table.final[254] == pytest.approx(-1.7)


def test_bits_follow_the_final_state():
    table = read_cells(GOOD / "cells_corner.txt")
    assert table.bits.sum() == 97
    assert table.bits[130] == 1 and table.bits[5] == 0


def test_loop():
    assert read_loop(GOOD / "loop.txt") == {
        "gm_n1": 2e-6, "gds_n1": 1e-7, "gm_p3": 3e-6, "gds_p3": 1e-7,
        "gm_n2": 1e-6, "gds_n2": 2e-7, "gm_p4": 4e-6, "gds_p4": 3e-7,
    }


def test_comments_blank_lines_and_integral_floats_are_read(tmp_path):
    cells = [(row, column) for row in range(16) for column in range(16)]
    text = "# header\n\n" + cell_text(cells[1:]) + "  # note\n0.00000E+00 0 -1e-3 -1.7\n"
    table = read_cells(write(tmp_path, text))
    assert table.final[0] == pytest.approx(-1.7)
    assert table.bits.sum() == 255


# BAD CELL FILES

def test_missing_file(tmp_path):
    with pytest.raises(ResolveFileError, match="cannot be read"):
        read_cells(tmp_path / "cells_corner.txt")


def test_too_few_and_too_many_lines(tmp_path):
    cells = [(row, column) for row in range(16) for column in range(16)]
    with pytest.raises(ResolveFileError, match="found 255"):
        read_cells(write(tmp_path, cell_text(cells[:-1])))
    with pytest.raises(ResolveFileError, match="found 257"):
        read_cells(write(tmp_path, cell_text(cells, ["0 0 1e-3 1.7"])))
    with pytest.raises(ResolveFileError, match="found 0"):
        read_cells(write(tmp_path, ""))


def test_duplicate_cell_in_place_of_a_missing_one(tmp_path):
    cells = [(row, column) for row in range(16) for column in range(16)]
    cells[200] = (3, 4)
    with pytest.raises(ResolveFileError, match=r"cell \(3, 4\) repeats line 53"):
        read_cells(write(tmp_path, cell_text(cells)))


@pytest.mark.parametrize("line, message", [
    ("16 0 1e-3 1.7", "row '16'"),
    ("0 -1 1e-3 1.7", "column '-1'"),
    ("1.5 0 1e-3 1.7", "row '1.5'"),
    ("0 0 abc 1.7", "'abc' is not a number"),
    ("0 0 1e-3 nan", "'nan' is not a finite number"),
    ("0 0 NaN 1.7", "'NaN' is not a finite number"),
    ("0 0 1e-3 inf", "not a finite number"),
    ("0 0 1e-3", "expected 4 fields, found 3"),
    ("0 0 1e-3 2e-3 1.7", "expected 4 fields, found 5"),
])
def test_garbled_cell_line(tmp_path, line, message):
    cells = [(row, column) for row in range(16) for column in range(16)]
    text = cell_text(cells[1:], [line])
    with pytest.raises(ResolveFileError, match=message):
        read_cells(write(tmp_path, text))


# BISECTION FILE

def test_bisection_brackets():
    brackets = read_bisection(GOOD / "bisect.txt")
    assert brackets.side[0] == 1 and brackets.side[96] == -1 and brackets.side[5] == -1
    assert brackets.levels[:, 1] == pytest.approx([0.3e-9, 0.6e-9, 0.45e-9], rel=1e-6, abs=0)
    assert (brackets.low[0], brackets.high[0]) == pytest.approx((0.075e-9, 0.15e-9), rel=1e-6, abs=0)
    assert (brackets.low[1], brackets.high[1]) == pytest.approx((0.3e-9, 0.45e-9), rel=1e-6, abs=0)
    assert (brackets.low[2], brackets.high[2]) == pytest.approx((0.6e-9, 1.2e-9), rel=1e-6, abs=0)
    assert brackets.low[3] == pytest.approx(1.2e-9, rel=1e-6, abs=0) and math.isinf(brackets.high[3])


def bisection_text(lines):
    return "".join(f"{line}\n" for line in lines)


def one_cell_steps(*steps, cell="0 0", side=1):
    others = [f"{step} {row} {column} 1 3e-10 1" for step in range(1, len(steps) + 1)
              for row in range(16) for column in range(16) if f"{row} {column}" != cell]
    return others + [f"{step} {cell} {side} {level} {kept}" for step, (level, kept) in enumerate(steps, 1)]


def test_bisection_takes_the_tightest_ends_in_either_order(tmp_path):
    steps = [(3e-10, 1), (6e-10, 0), (4.5e-10, 1)]
    forward = read_bisection(write(tmp_path, bisection_text(one_cell_steps(*steps)), "bisect.txt"))
    lines = one_cell_steps(*steps)
    backward = read_bisection(write(tmp_path, bisection_text(lines[::-1]), "bisect.txt"))
    for brackets in (forward, backward):
        assert brackets.low[0] == pytest.approx(4.5e-10, rel=1e-6, abs=0)
        assert brackets.high[0] == pytest.approx(6e-10, rel=1e-6, abs=0)


@pytest.mark.parametrize("lines, message", [
    (one_cell_steps((3e-10, 1))[:-1], "step 1 has 255 cells"),
    (one_cell_steps((3e-10, 1)) + ["1 0 0 1 3e-10 1"], r"cell \(0, 0\) repeats in step 1"),
    (one_cell_steps((3e-10, 0), (6e-10, 1)), "withstood 6e-10 A but reversed at 3e-10 A"),
    (one_cell_steps((3e-10, 1), (6e-10, 1))[:-1] + ["2 0 0 -1 6e-10 1"], "side of cell"),
    (one_cell_steps((3e-10, 1))[:-1] + ["1 0 0 0 3e-10 1"], "side must be 1 or -1"),
    (one_cell_steps((3e-10, 1))[:-1] + ["1 0 0 1 0 1"], "level must be positive"),
    (one_cell_steps((3e-10, 1))[:-1] + ["1 0 0 1 3e-10 2"], "kept must be 0 or 1"),
    (one_cell_steps((3e-10, 1))[:-1] + ["1 0 0 1 3e-10"], "expected 6 fields"),
    (one_cell_steps((3e-10, 1))[:-1] + ["1 0 0 1 nan 1"], "not a finite number"),
    ([line.replace("1 ", "2 ", 1) for line in one_cell_steps((3e-10, 1))], r"steps \[2\] are not 1 to 1"),
    ([], "no data lines"),
])
def test_bad_bisection_file(tmp_path, lines, message):
    with pytest.raises(ResolveFileError, match=message):
        read_bisection(write(tmp_path, bisection_text(lines), "bisect.txt"))


# NOISE FILES

def test_noise_sample():
    sample = read_noise(GOOD / "noise.txt")
    assert sample.probe_ohms == 1e5
    assert [(spectrum.row, spectrum.column) for spectrum in sample.spectra] == [(0, 0), (7, 14)]
    assert sample.spectra[1].input_density[0] == pytest.approx(2e-13, rel=1e-6, abs=0)
    assert sample.spectra[0].frequency.size == 46
    assert sample.spectra[0].output_density[0] == pytest.approx(1e-13 / 9.8e-6, rel=1e-6, abs=0)


def copy_good(tmp_path):
    shutil.copytree(GOOD, tmp_path, dirs_exist_ok=True)
    return tmp_path


@pytest.mark.parametrize("text, message", [
    ("cell 0 0\ncell 7 14\n", "no probe_ohms"),
    ("probe_ohms 1e5\ncell 0 0\n", "at least 2 cells, found 1"),
    ("probe_ohms 1e5\nprobe_ohms 1e5\ncell 0 0\ncell 7 14\n", "probe_ohms repeats"),
    ("probe_ohms 0\ncell 0 0\ncell 7 14\n", "must be positive"),
    ("probe_ohms 1e5\ncell 0 0\ncell 0 0\n", "repeats"),
    ("probe_ohms 1e5\ncell 0 0\ncell 16 0\n", "row '16'"),
    ("probe_ohms 1e5\nsigma 1e-3\n", "expected 'probe_ohms VALUE' or 'cell ROW COL'"),
    ("probe_ohms 1e5\ncell 0 0\ncell 2 9\n", "noise_2_9.txt: cannot be read"),
])
def test_bad_noise_file(tmp_path, text, message):
    folder = copy_good(tmp_path)
    with pytest.raises(ResolveFileError, match=message):
        read_noise(write(folder, text, "noise.txt"))


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:4], "at least 3 frequencies, found 2"),
    (lambda lines: lines[:10] + [lines[10].rsplit(" ", 1)[0]] + lines[11:], "expected 3 fields"),
    (lambda lines: lines[:10] + [lines[10].replace("e-13", "e-13x", 1)] + lines[11:], "not a number"),
    (lambda lines: lines[:10] + [lines[10].replace(" 2.0", " -2.0", 1)] + lines[11:], "must be positive"),
    (lambda lines: lines[:10] + [lines[11], lines[10]] + lines[12:], "do not increase"),
])
def test_bad_spectrum_file(tmp_path, edit, message):
    folder = copy_good(tmp_path)
    path = folder / "noise_7_14.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(ResolveFileError, match=message):
        read_noise(folder / "noise.txt")


# TIMING FILE

def test_timing():
    assert read_timing(GOOD / "timing.txt") == pytest.approx({"t_pch": 6.8e-7, "t_ramp": 1.32e-6, "t_stop": 1.72e-6}, rel=1e-6, abs=0)


@pytest.mark.parametrize("text, message", [
    ("t_pch 6.8e-7\nt_ramp 1.32e-6\n", "no t_stop"),
    ("t_pch 6.8e-7\nt_ramp 1.32e-6\nt_stop 1.0e-6\n", "increasing|0 < t_pch"),
    ("t_pch 6.8e-7\nt_pch 6.8e-7\nt_ramp 1.32e-6\nt_stop 1.72e-6\n", "t_pch repeats"),
    ("t_wake 4e-8\n", "expected one of"),
    ("t_pch x\nt_ramp 1.32e-6\nt_stop 1.72e-6\n", "not a number"),
])
def test_bad_timing_file(tmp_path, text, message):
    with pytest.raises(ResolveFileError, match=message):
        read_timing(write(tmp_path, text, "timing.txt"))


# BAD LOOP FILES

def test_missing_loop_file(tmp_path):
    with pytest.raises(ResolveFileError, match="loop.txt: cannot be read"):
        read_loop(tmp_path / "loop.txt")


@pytest.mark.parametrize("text, message", [
    ("1 2 3 4 5 6 7\n", "expected 8 fields, found 7"),
    ("1 2 3 4 5 6 7 8 9\n", "expected 8 fields, found 9"),
    ("1 2 3 nan 5 6 7 8\n", "not a finite number"),
    ("1 2 3 gm 5 6 7 8\n", "not a number"),
    ("1 2 3 4 5 6 7 8\n1 2 3 4 5 6 7 8\n", "found 2"),
])
def test_bad_loop_file(tmp_path, text, message):
    with pytest.raises(ResolveFileError, match=message):
        read_loop(write(tmp_path, text, "loop.txt"))


# WAVE FILES

def test_waves_are_placed_by_row_and_column():
    waves = read_waves(GOOD, "wave_step1")
    assert waves.time.size == 16 and waves.time[-1] == pytest.approx(600e-9, rel=1e-6, abs=0)
    assert waves.split.shape == (256, 16)
    # cell (0, 3) responds three times faster: 0.1 + 0.6 - 0.3 nA * 3 * 600 ns / 10 fF
    assert waves.split[3, -1] == pytest.approx(0.7 - 0.054, rel=1e-6, abs=0)
    assert waves.split[5, -1] == pytest.approx(-(0.7 - 0.018), rel=1e-6, abs=0)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1] + [lines[1].replace("v(xr4.xc3.qb)", "v(xr4.xc4.qb)")] + lines[2:],
     "expected the header"),
    (lambda lines: lines[:4], "at least 3 time points, found 2"),
    (lambda lines: lines[:9] + [lines[9].rsplit(" ", 1)[0]] + lines[10:], "expected 33 fields"),
    (lambda lines: lines[:9] + [lines[10], lines[9]] + lines[11:], "times do not increase"),
    (lambda lines: lines[:-1], "times differ from those of row 0"),
    (lambda lines: lines[:9] + [lines[9].replace("e-01", "e-0x", 1)] + lines[10:], "not a number"),
])
def test_bad_wave_file(tmp_path, edit, message):
    folder = copy_good(tmp_path)
    path = folder / "wave_base_4.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(ResolveFileError, match=message):
        read_waves(folder, "wave_base")


def test_missing_wave_file(tmp_path):
    folder = copy_good(tmp_path)
    (folder / "wave_step3_9.txt").unlink()
    with pytest.raises(ResolveFileError, match="wave_step3_9.txt: cannot be read"):
        read_waves(folder, "wave_step3")
