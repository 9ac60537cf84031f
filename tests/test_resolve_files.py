from pathlib import Path

import pytest

from puf.resolve_files import ResolveFileError, read_cells, read_loop, read_noise

GOOD = Path(__file__).parent / "cases" / "resolve_good"


def cell_text(cells=None, extra=()):
    cells = cells if cells is not None else [(row, column) for row in range(16) for column in range(16)]
    lines = [f"{row} {column} 1e-3 2e-3 1.7" for row, column in cells]
    return "\n".join(lines + list(extra)) + "\n"


def write(tmp_path, text, name="cells.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# GOOD FILES

def test_cells_are_placed_by_row_and_column():
    table = read_cells(GOOD / "cells_corner.txt")
    assert table.split_op[2 * 16 + 5] == pytest.approx(2e-3)
    assert table.split_op[5 * 16 + 2] == pytest.approx(4e-3)
    assert table.split_pre[2 * 16 + 5] == pytest.approx(1.8e-3)
    assert table.split_op[8 * 16 + 2] == pytest.approx(-4e-3)
    assert table.final[8 * 16 + 2] == pytest.approx(1.7)
    assert table.final[0] == pytest.approx(1.7)
    assert table.final[255] == pytest.approx(1.7)
    assert table.final[254] == pytest.approx(-1.7)


def test_bits_follow_the_final_state():
    table = read_cells(GOOD / "cells_corner.txt")
    assert table.bits.sum() == 97
    assert table.bits[130] == 1 and table.bits[5] == 0


def test_noise_and_loop():
    assert read_noise(GOOD / "noise.txt") == pytest.approx(2e-3)
    assert read_loop(GOOD / "loop.txt") == {
        "gm_n1": 2e-6, "gds_n1": 1e-7, "gm_p3": 3e-6, "gds_p3": 1e-7,
        "gm_n2": 1e-6, "gds_n2": 2e-7, "gm_p4": 4e-6, "gds_p4": 3e-7,
    }


def test_comments_blank_lines_and_integral_floats_are_read(tmp_path):
    cells = [(row, column) for row in range(16) for column in range(16)]
    text = "# header\n\n" + cell_text(cells[1:]) + "  # note\n0.00000E+00 0 -1e-3 -2e-3 -1.7\n"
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
        read_cells(write(tmp_path, cell_text(cells, ["0 0 1e-3 2e-3 1.7"])))
    with pytest.raises(ResolveFileError, match="found 0"):
        read_cells(write(tmp_path, ""))


def test_duplicate_cell_in_place_of_a_missing_one(tmp_path):
    cells = [(row, column) for row in range(16) for column in range(16)]
    cells[200] = (3, 4)
    with pytest.raises(ResolveFileError, match=r"cell \(3, 4\) repeats line 53"):
        read_cells(write(tmp_path, cell_text(cells)))


@pytest.mark.parametrize("line, message", [
    ("16 0 1e-3 2e-3 1.7", "row '16'"),
    ("0 -1 1e-3 2e-3 1.7", "column '-1'"),
    ("1.5 0 1e-3 2e-3 1.7", "row '1.5'"),
    ("0 0 1e-3 abc 1.7", "'abc' is not a number"),
    ("0 0 1e-3 2e-3 nan", "'nan' is not a finite number"),
    ("0 0 NaN 2e-3 1.7", "'NaN' is not a finite number"),
    ("0 0 1e-3 2e-3 inf", "not a finite number"),
    ("0 0 1e-3 2e-3", "expected 5 fields, found 4"),
    ("0 0 1e-3 2e-3 1.7 0", "expected 5 fields, found 6"),
])
def test_garbled_cell_line(tmp_path, line, message):
    cells = [(row, column) for row in range(16) for column in range(16)]
    text = cell_text(cells[1:], [line])
    with pytest.raises(ResolveFileError, match=message):
        read_cells(write(tmp_path, text))


# BAD NOISE AND LOOP FILES

@pytest.mark.parametrize("text, message", [
    ("", "found 0"),
    ("sigma 1e-3\nsigma 2e-3\n", "found 2"),
    ("sigma\n", "expected 2 fields"),
    ("rms 1e-3\n", "expected 'sigma'"),
    ("sigma nan\n", "not a finite number"),
    ("sigma x\n", "not a number"),
    ("sigma 0\n", "must be positive"),
    ("sigma -1e-3\n", "must be positive"),
])
def test_bad_noise_file(tmp_path, text, message):
    with pytest.raises(ResolveFileError, match=message):
        read_noise(write(tmp_path, text, "noise.txt"))


def test_missing_noise_and_loop_files(tmp_path):
    with pytest.raises(ResolveFileError, match="noise.txt: cannot be read"):
        read_noise(tmp_path / "noise.txt")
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
