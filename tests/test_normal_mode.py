from pathlib import Path

import pytest

from puf.normal_mode import compare
from puf.resolve_files import ResolveFileError


def write_run(root, bits_of_sample):
    for sample, bits in bits_of_sample.items():
        folder = Path(root) / "spec" / "resolve" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        lines = ["# row col split_pre final"]
        for index, bit in enumerate(bits):
            row, column = divmod(index, 16)
            value = 0.3 if bit else -0.3
            lines.append(f"{row} {column} {value} {value}")
        (folder / "cells_corner.txt").write_text("\n".join(lines) + "\n")


def test_differing_cells_are_counted_per_sample(tmp_path):
    ones = [1] * 64 + [0] * 192
    moved = list(ones)
    moved[5] = 0
    moved[200] = 1
    write_run(tmp_path / "with", {1: ones, 2: ones})
    write_run(tmp_path / "without", {1: ones, 2: moved})
    rows = compare(tmp_path / "with", tmp_path / "without", "tt", 2)
    assert rows == [(1, 0, 25.0), (2, 2, 25.0)]
    # The ones are those of the run with the screening devices, whichever run differs.
    assert compare(tmp_path / "without", tmp_path / "with", "tt", 2)[1] == (2, 2, 25.0)


def test_a_missing_sample_fails(tmp_path):
    write_run(tmp_path / "with", {1: [0] * 256})
    write_run(tmp_path / "without", {1: [0] * 256})
    with pytest.raises(ResolveFileError):
        compare(tmp_path / "with", tmp_path / "without", "tt", 2)


def test_no_sample_fails(tmp_path):
    with pytest.raises(ResolveFileError):
        compare(tmp_path, tmp_path, "tt", 0)
