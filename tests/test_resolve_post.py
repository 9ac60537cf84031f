import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GOOD = ROOT / "tests" / "cases" / "resolve_good"
SCRIPT = ROOT / "benches" / "resolve_post.py"


def run_post(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_figures_of_the_known_run():
    result = run_post(GOOD)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["flip_pct", "ones_pct", "noise_flip_pct", "loop_gain",
                            "split_sigma_mv", "noise_sigma_mv", "decision_agreement_pct"]
    assert values["flip_pct"] == pytest.approx(100 * 13 / 256, rel=1e-5)
    assert values["ones_pct"] == pytest.approx(100 * 97 / 256, rel=1e-5)
    # 64 cells at 0.1 sigma, 64 at 1 sigma and 128 at 2 sigma
    assert values["noise_flip_pct"] == pytest.approx(16.608192, rel=1e-5)
    assert values["loop_gain"] == pytest.approx(0.625 / 4.5, rel=1e-5)
    assert values["split_sigma_mv"] == pytest.approx(2.938934, rel=1e-5)
    assert values["noise_sigma_mv"] == pytest.approx(2.0, rel=1e-5)
    assert values["decision_agreement_pct"] == pytest.approx(100 * 249 / 256, rel=1e-5)


def test_unset_folder_fails():
    result = run_post(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["cells_corner.txt", "cells_ref.txt", "noise.txt", "loop.txt"])
def test_missing_file_fails(tmp_path, name):
    shutil.copytree(GOOD, tmp_path, dirs_exist_ok=True)
    (tmp_path / name).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert name in result.stderr
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    shutil.copytree(GOOD, tmp_path, dirs_exist_ok=True)
    lines = (tmp_path / "cells_ref.txt").read_text().splitlines()
    lines[10] = lines[10].rsplit(" ", 1)[0] + " nan"
    (tmp_path / "cells_ref.txt").write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cells_ref.txt:11" in result.stderr
    assert result.stdout == ""
