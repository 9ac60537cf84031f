import math

import numpy as np
import pytest

from puf.resolve import cell_table
from puf.resolve_files import CellFigures, ResolveFileError, read_cell_figures, write_cell_figures
from test_resolve_post import bracket_average, figures, good_copy, run_post

SIGMA = 1e-10


def tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def tail_average(low, high, sigma, points=40001):
    """Phi(-x / sigma) averaged over x uniform in [low, high], by the midpoint rule."""
    width = (high - low) / points
    return sum(tail((low + (k + 0.5) * width) / sigma) for k in range(points)) / points


def hand_made():
    """Cell 0 has no bracket at all, cell 1 a finite one, cell 2 only a lower end; the rest are far out."""
    low = np.full(256, 1e-9)
    high = np.full(256, np.inf)
    low[0], high[0] = 0.0, np.inf
    low[1], high[1] = 1e-10, 3e-10
    low[2], high[2] = 2e-10, np.inf
    response = np.zeros(256)
    response[::3] = 1
    return cell_table(response, low, high, np.full(256, SIGMA))


def figure_lines(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("#")]


# KNOWN PROBABILITIES

def test_flip_probability_of_hand_made_brackets():
    cells = hand_made()
    assert cells.flip_probability[0] == 0.5
    assert cells.flip_probability[1] == pytest.approx(tail_average(1e-10, 3e-10, SIGMA), rel=1e-6, abs=0)
    assert cells.flip_probability[2] == pytest.approx(tail(2.0), rel=1e-9, abs=0)
    assert cells.flip_probability[3] == pytest.approx(tail(10.0), rel=1e-9, abs=0)
    expected = (0.5 + tail_average(1e-10, 3e-10, SIGMA) + tail(2.0) + 253 * tail(10.0)) / 256
    assert cells.noise_flip_pct == pytest.approx(100 * expected, rel=1e-6, abs=0)


def test_reversed_bracket_fails():
    with pytest.raises(ValueError, match="0 <= low < high"):
        cell_table(np.zeros(256), np.full(256, 3e-10), np.full(256, 1e-10), np.full(256, SIGMA))


# WRITE AND READ BACK

def test_written_file_reads_back_exactly(tmp_path):
    cells = hand_made()
    path = tmp_path / "cell_figures.txt"
    write_cell_figures(path, cells)
    lines = path.read_text().splitlines()
    assert lines[0] == "# row col response low_a high_a sigma_a flip_probability"
    assert len(lines) == 257
    assert lines[1].split()[:5] == ["0", "0", "1", "0.0", "inf"]
    assert lines[17].split()[:2] == ["1", "0"]
    again = read_cell_figures(path)
    for name in ("response", "low", "high", "sigma", "flip_probability"):
        assert np.array_equal(getattr(again, name), getattr(cells, name)), name
    assert again.noise_flip_pct == cells.noise_flip_pct


def test_lines_are_placed_by_row_and_column(tmp_path):
    path = tmp_path / "cell_figures.txt"
    write_cell_figures(path, hand_made())
    lines = figure_lines(path)
    path.write_text("\n".join(lines[::-1]) + "\n")
    again = read_cell_figures(path)
    assert again.flip_probability[0] == 0.5
    assert again.high[1] == 3e-10
    assert again.response[3] == 1 and again.response[4] == 0


def test_writer_refuses_bad_figures(tmp_path):
    cells = hand_made()
    probability = cells.flip_probability.copy()
    probability[7] = 1.5
    bad = CellFigures(cells.response, cells.low, cells.high, cells.sigma, probability)
    with pytest.raises(ResolveFileError, match=r"cell \(0, 7\) has flip_probability 1.5"):
        write_cell_figures(tmp_path / "cell_figures.txt", bad)
    with pytest.raises(ResolveFileError, match="shape"):
        write_cell_figures(tmp_path / "cell_figures.txt",
                           CellFigures(cells.response[:255], cells.low, cells.high, cells.sigma, probability))
    assert not (tmp_path / "cell_figures.txt").exists()


# BAD FILES

def test_missing_file(tmp_path):
    with pytest.raises(ResolveFileError, match="cell_figures.txt: cannot be read"):
        read_cell_figures(tmp_path / "cell_figures.txt")


@pytest.mark.parametrize("line, message", [
    ("0 0 1 1e-10 3e-10 1e-10", "expected 7 fields, found 6"),
    ("0 0 1 1e-10 3e-10 1e-10 0.2 0", "expected 7 fields, found 8"),
    ("16 0 1 1e-10 3e-10 1e-10 0.2", "row '16'"),
    ("0 -1 1 1e-10 3e-10 1e-10 0.2", "column '-1'"),
    ("0 0 2 1e-10 3e-10 1e-10 0.2", "response must be 0 or 1"),
    ("0 0 1 3e-10 1e-10 1e-10 0.2", "0 <= low_a < high_a"),
    ("0 0 1 1e-10 1e-10 1e-10 0.2", "0 <= low_a < high_a"),
    ("0 0 1 -1e-10 3e-10 1e-10 0.2", "0 <= low_a < high_a"),
    ("0 0 1 inf inf 1e-10 0.2", "'inf' is not a finite number"),
    ("0 0 1 1e-10 nan 1e-10 0.2", "'nan' is not a finite number"),
    ("0 0 1 1e-10 3e-10 inf 0.2", "'inf' is not a finite number"),
    ("0 0 1 1e-10 3e-10 0 0.2", "sigma_a must be positive"),
    ("0 0 1 1e-10 3e-10 1e-10 1.2", r"flip_probability must lie in \[0, 1\]"),
    ("0 0 1 1e-10 3e-10 1e-10 -0.1", r"flip_probability must lie in \[0, 1\]"),
    ("0 0 1 1e-10 3e-10 1e-10 abc", "'abc' is not a number"),
])
def test_garbled_line(tmp_path, line, message):
    path = tmp_path / "cell_figures.txt"
    write_cell_figures(path, hand_made())
    lines = figure_lines(path)
    path.write_text("\n".join(lines[1:] + [line]) + "\n")
    with pytest.raises(ResolveFileError, match=message):
        read_cell_figures(path)


def test_short_and_repeated_files(tmp_path):
    path = tmp_path / "cell_figures.txt"
    write_cell_figures(path, hand_made())
    lines = figure_lines(path)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ResolveFileError, match="expected 256 data lines, found 255"):
        read_cell_figures(path)
    path.write_text("\n".join(lines[:-1] + [lines[40]]) + "\n")
    with pytest.raises(ResolveFileError, match=r"cell \(2, 8\) repeats line 41"):
        read_cell_figures(path)


# THE POST'S FILE

def test_post_writes_the_cells_of_the_known_run(tmp_path):
    folder = good_copy(tmp_path)
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    cells = read_cell_figures(folder / "cell_figures.txt")
    assert 100 * float(np.mean(cells.flip_probability)) == pytest.approx(printed["noise_flip_pct"], rel=1e-6, abs=0)
    assert cells.response.sum() == 97
    assert cells.response[130] == 1 and cells.response[5] == 0

    # Cell 0 sits in [0.075, 0.15] nA and cell 3 was never reversed (see the known run's figures).
    slow = math.sqrt(2.5e-26 / (2 * 560e-9))
    assert (cells.low[0], cells.high[0]) == pytest.approx((0.075e-9, 0.15e-9), rel=1e-6, abs=0)
    assert cells.sigma[0] == pytest.approx(slow, rel=3e-3, abs=0)
    assert cells.flip_probability[0] == pytest.approx(bracket_average(0.075e-9, 0.15e-9, cells.sigma[0]),
                                                      rel=1e-3, abs=0)
    assert cells.low[3] == pytest.approx(1.2e-9, rel=1e-6, abs=0) and math.isinf(cells.high[3])
    assert cells.flip_probability[3] == pytest.approx(tail(1.2e-9 / cells.sigma[3]), rel=1e-9, abs=0)
    assert cells.sigma[3] > 1.5 * cells.sigma[0]


def test_failed_post_leaves_no_cell_file(tmp_path):
    folder = good_copy(tmp_path)
    (folder / "cell_figures.txt").write_text("stale\n")
    (folder / "bisect.txt").unlink()
    result = run_post(folder)
    assert result.returncode != 0
    assert not (folder / "cell_figures.txt").exists()


def test_responses_only_writes_no_cell_file(tmp_path):
    folder = good_copy(tmp_path)
    result = run_post(folder, "--responses")
    assert result.returncode == 0, result.stderr
    assert not (folder / "cell_figures.txt").exists()
