import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
GOOD = ROOT / "tests" / "cases" / "resolve_good"
SCRIPT = ROOT / "benches" / "resolve_post.py"


def run_post(folder, *arguments):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def good_copy(folder):
    """The known run in folder, since the full post writes its cell file next to the run's files."""
    shutil.copytree(GOOD, folder, dirs_exist_ok=True)
    return folder


def bracket_average(low, high, sigma, points=20001):
    grid = np.linspace(low, high, points) / sigma
    return float(np.mean([0.5 * math.erfc(x / math.sqrt(2)) for x in grid]))


def test_figures_of_the_known_run(tmp_path):
    result = run_post(good_copy(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["flip_pct", "ones_pct", "noise_flip_pct", "loop_gain", "noise_sigma_pa",
                            "noise_sigma_max_pa", "noise_bound_pct", "late_decisions"]
    assert values["flip_pct"] == pytest.approx(100 * 13 / 256, rel=1e-5)
    assert values["ones_pct"] == pytest.approx(100 * 97 / 256, rel=1e-5)

    # The mean white noise is 2.5e-26 A^2/Hz. Three quarters of the ports integrate from the
    # first point that moved (40 ns) to the end (600 ns). The rest respond as 3t/C, so their
    # propagator is (T/t)^(2/3); no step reverses them, so the corner transient and the
    # 1.2 nA step stand in, which part by over 40 mV at 120 ns.
    slow = math.sqrt(2.5e-26 / (2 * 560e-9))
    start, end = 40e-9, 120e-9
    squared = end ** (4 / 3) * 3 * (start ** (-1 / 3) - end ** (-1 / 3))
    gain = end ** (2 / 3) * 3 * (end ** (1 / 3) - start ** (1 / 3))
    fast = math.sqrt(2.5e-26 / 2 * squared / gain ** 2)
    assert values["noise_sigma_pa"] == pytest.approx(1e12 * slow, rel=3e-3)
    assert values["noise_sigma_max_pa"] == pytest.approx(1e12 * fast, rel=3e-3)

    # A quarter of the cells in each bracket that the bisection leaves
    expected = (bracket_average(0.075e-9, 0.15e-9, slow) + bracket_average(0.3e-9, 0.45e-9, slow)
                + bracket_average(0.6e-9, 1.2e-9, slow) + 0.5 * math.erfc(1.2e-9 / fast / math.sqrt(2))) / 4
    assert values["noise_flip_pct"] == pytest.approx(100 * expected, rel=5e-3)
    assert values["noise_bound_pct"] == pytest.approx(100 * 0.5 * math.erfc(1.2e-9 / fast / math.sqrt(2)) / 4,
                                                      rel=0.15)
    assert values["loop_gain"] == pytest.approx(0.625 / 4.5, rel=1e-5)
    assert values["late_decisions"] == 2


def test_the_largest_sigma_in_either_order(tmp_path):
    forward = figures(run_post(good_copy(tmp_path / "forward")).stdout)
    folder = good_copy(tmp_path / "backward")
    lines = (folder / "noise.txt").read_text().splitlines()
    cells = [line for line in lines if line.startswith("cell")]
    others = [line for line in lines if not line.startswith("cell")]
    (folder / "noise.txt").write_text("\n".join(others + cells[::-1]) + "\n")
    backward = figures(run_post(folder).stdout)
    assert backward["noise_sigma_max_pa"] == pytest.approx(forward["noise_sigma_max_pa"], rel=1e-6, abs=0)
    assert backward["noise_flip_pct"] == pytest.approx(forward["noise_flip_pct"], rel=1e-6, abs=0)


def with_probe(folder, probe_ohms):
    """Rewrite the known run's spectra as the .noise of its port (-0.2 uS, 10 fF) under another probe."""
    lines = [line for line in (folder / "noise.txt").read_text().splitlines() if not line.startswith("probe_ohms")]
    (folder / "noise.txt").write_text("\n".join(lines + [f"probe_ohms {probe_ohms:g}"]) + "\n")
    for name in ("noise_0_0.txt", "noise_7_14.txt"):
        table = np.loadtxt(folder / name, skiprows=2)
        total = -0.2e-6 + 1 / probe_ohms + 2j * np.pi * table[:, 0] * 10e-15
        rows = [f"{frequency:.10e} {current:.10e} {current / abs(admittance):.10e}"
                for frequency, current, admittance in zip(table[:, 0], table[:, 1], total)]
        (folder / name).write_text("frequency inoise_spectrum onoise_spectrum\n" + "\n".join(rows) + "\n")


def test_figures_do_not_follow_a_stiff_probe(tmp_path):
    folder = good_copy(tmp_path / "stiff")
    with_probe(folder, 1e4)
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    stiff = figures(result.stdout)
    known = figures(run_post(good_copy(tmp_path / "known")).stdout)
    for name in ("noise_flip_pct", "noise_sigma_pa", "noise_sigma_max_pa"):
        assert stiff[name] == pytest.approx(known[name], rel=1e-6, abs=0)


def test_a_probe_that_does_not_hold_the_pair_fails(tmp_path):
    shutil.copytree(GOOD, tmp_path, dirs_exist_ok=True)
    with_probe(tmp_path, 1e6)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "does not hold cell (0, 0)" in result.stderr
    assert result.stdout == ""


def test_bisection_against_the_transient_fails(tmp_path):
    shutil.copytree(GOOD, tmp_path, dirs_exist_ok=True)
    text = re.sub(r"^(\d) 0 7 1 ", r"\1 0 7 -1 ", (tmp_path / "bisect.txt").read_text(), flags=re.MULTILINE)
    (tmp_path / "bisect.txt").write_text(text)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "disagree on the decision of cell (0, 7)" in result.stderr
    assert result.stdout == ""


def test_unset_folder_fails():
    result = run_post(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["cells_corner.txt", "cells_ref.txt", "bisect.txt", "noise.txt",
                                  "noise_7_14.txt", "wave_base_3.txt", "wave_step2_15.txt", "loop.txt"])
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
