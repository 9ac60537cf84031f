import shutil

import pytest

from test_resolve_post import GOOD, figures
from test_resolve_post import run_post as run_full


def run_post(folder):
    return run_full(folder, "--responses")


def response_only(folder):
    for name in ("cells_corner.txt", "cells_ref.txt"):
        shutil.copy(GOOD / name, folder / name)
    return folder


# KNOWN RUN

def test_figures_of_the_known_run(tmp_path):
    # 13 cells flip at the reference; 97 of 256 end high; cells 7 and 64 decide late.
    result = run_post(response_only(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["flip_pct", "ones_pct", "late_decisions"]
    assert values["flip_pct"] == pytest.approx(100 * 13 / 256, rel=1e-5)
    assert values["ones_pct"] == pytest.approx(100 * 97 / 256, rel=1e-5)
    assert values["late_decisions"] == 2


def test_reference_and_corner_exchanged(tmp_path):
    # The flips are symmetric; the ones move with the corner file.
    shutil.copy(GOOD / "cells_ref.txt", tmp_path / "cells_corner.txt")
    shutil.copy(GOOD / "cells_corner.txt", tmp_path / "cells_ref.txt")
    values = figures(run_post(tmp_path).stdout)
    assert values["flip_pct"] == pytest.approx(100 * 13 / 256, rel=1e-5)
    assert values["ones_pct"] != pytest.approx(100 * 97 / 256, rel=1e-5)


def test_inverted_corner_gives_the_complement(tmp_path):
    lines = []
    for line in (GOOD / "cells_corner.txt").read_text().splitlines():
        if line.startswith("#"):
            lines.append(line)
            continue
        row, column, pre, final = line.split()
        lines.append(f"{row} {column} {-float(pre)} {-float(final)}")
    (tmp_path / "cells_corner.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "cells_ref.txt").write_text((tmp_path / "cells_corner.txt").read_text())
    values = figures(run_post(tmp_path).stdout)
    assert values["flip_pct"] == 0
    assert values["ones_pct"] == pytest.approx(100 * 159 / 256, rel=1e-5)
    assert values["late_decisions"] == 2


# BAD INPUT

def test_unknown_argument_fails(tmp_path):
    result = run_full(response_only(tmp_path), "--drawn")
    assert result.returncode != 0
    assert "unknown arguments --drawn" in result.stderr


def test_unset_folder_fails():
    result = run_post(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


@pytest.mark.parametrize("name", ["cells_corner.txt", "cells_ref.txt"])
def test_missing_file_fails(tmp_path, name):
    response_only(tmp_path)
    (tmp_path / name).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert name in result.stderr
    assert result.stdout == ""


def test_short_file_fails(tmp_path):
    response_only(tmp_path)
    lines = (tmp_path / "cells_corner.txt").read_text().splitlines()
    (tmp_path / "cells_corner.txt").write_text("\n".join(lines[:-1]) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "expected 256 data lines" in result.stderr
    assert result.stdout == ""
