import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from puf import metrics
from puf.noise_band import YEAR, YEAR_BAND_START, added_power, low_slope
from puf.resolve import cell_results
from puf.resolve_files import ResolveFileError, read_cell_figures
from test_resolve_post import good_copy, run_post

ROOT = Path(__file__).resolve().parents[1]
FLICKER = ROOT / "tests" / "cases" / "noise_band" / "flicker"
SCRIPT = ROOT / "scripts" / "noise_band.py"

sys.path.insert(0, str(ROOT / "scripts"))
import noise_band  # noqa: E402

FREQUENCY = np.logspace(0, 8, 17)    # dec 2 from 1 Hz, as the benches' .noise runs


def posted(folder):
    """A resolve run folder with the cell file that its post writes."""
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    return folder


def flicker_copy(folder):
    good_copy(folder)
    for spectrum in FLICKER.glob("noise_*.txt"):
        shutil.copy(spectrum, folder / spectrum.name)
    return posted(folder)


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, capture_output=True, text=True)


# KNOWN POWER BELOW 1 HZ

def test_pure_flicker_adds_the_log_of_the_band_ratio():
    power, slope = added_power(FREQUENCY, 4e-24 / FREQUENCY, YEAR_BAND_START)
    assert slope == pytest.approx(-1.0, abs=1e-12)
    assert power == pytest.approx(4e-24 * 1.0 * math.log(YEAR), rel=1e-9, abs=0)


def test_the_measured_exponent_is_used():
    power, slope = added_power(FREQUENCY, 4e-24 * FREQUENCY ** -0.88, YEAR_BAND_START)
    assert slope == pytest.approx(-0.88, abs=1e-12)
    expected = 4e-24 * (1 - YEAR_BAND_START ** 0.12) / 0.12
    assert power == pytest.approx(expected, rel=1e-9, abs=0)
    assert power < 0.5 * 4e-24 * math.log(YEAR)


def test_white_adds_only_the_width_below_its_first_point():
    power, slope = added_power(FREQUENCY, np.full(17, 1e-26), YEAR_BAND_START)
    assert slope == pytest.approx(0.0, abs=1e-12)
    assert power == pytest.approx(1e-26 * (1 - YEAR_BAND_START), rel=1e-9, abs=0)


def test_only_the_lowest_decade_sets_the_slope():
    power = np.where(FREQUENCY <= 10, 1e-22 / FREQUENCY, 1e-26 * FREQUENCY)
    assert low_slope(FREQUENCY, power) == pytest.approx(-1.0, abs=1e-12)


def test_a_constant_offset_matches_the_spectrum_carried_to_a_year():
    # An integrating port over 600 ns, with flicker meeting white at 100 kHz
    time = np.linspace(1e-9, 601e-9, 301)
    response = (time - time[0] + 1e-12) / 10e-15
    power = 1e-26 * (1 + 1e5 / FREQUENCY)
    measured = metrics.carried_noise(time, response, 10e-15, FREQUENCY, power)
    added, slope = added_power(FREQUENCY, power, YEAR_BAND_START)
    extended = np.concatenate([[YEAR_BAND_START], FREQUENCY])
    extended_power = np.concatenate([[power[0] * (YEAR_BAND_START / FREQUENCY[0]) ** slope], power])
    carried = metrics.carried_noise(time, response, 10e-15, extended, extended_power)
    assert carried == pytest.approx(math.sqrt(measured ** 2 + added), rel=1e-3, abs=0)
    assert carried > 1.05 * measured


# RESOLVE RUNS

def test_white_run_moves_by_nothing(tmp_path):
    folder = posted(good_copy(tmp_path))
    _, _, measured = cell_results(folder)
    _, _, widened = cell_results(folder, band_start=YEAR_BAND_START)
    assert np.allclose(widened.sigma, measured.sigma, rtol=1e-6, atol=0)
    assert widened.noise_flip_pct == pytest.approx(measured.noise_flip_pct, rel=1e-6, abs=0)


def test_band_start_at_the_first_point_changes_nothing(tmp_path):
    folder = flicker_copy(tmp_path)
    _, _, measured = cell_results(folder)
    _, _, same = cell_results(folder, band_start=1.0)
    assert np.array_equal(same.sigma, measured.sigma)


def test_flicker_run_adds_the_mean_power_to_every_cell(tmp_path):
    folder = flicker_copy(tmp_path)
    _, _, measured = cell_results(folder)
    _, _, widened = cell_results(folder, band_start=YEAR_BAND_START)
    # S(1 Hz) of the two cells: (100 fA)^2 (1 + 1e6) and (200 fA)^2 (1 + 1e5)
    mean_at_one = 0.5 * (1e-26 * (1 + 1e6) + 4e-26 * (1 + 1e5))
    assert widened.sigma ** 2 - measured.sigma ** 2 == pytest.approx(
        np.full(256, mean_at_one * math.log(YEAR)), rel=2e-4, abs=0)
    figures = noise_band.band_figures(folder, YEAR_BAND_START)
    assert figures.measured_pct == read_cell_figures(folder / "cell_figures.txt").noise_flip_pct
    assert figures.widened_pct == pytest.approx(widened.noise_flip_pct, rel=1e-12, abs=0)
    assert figures.widened_pct > figures.measured_pct
    assert figures.slopes == pytest.approx([-1.0, -1.0], abs=2e-4)
    assert figures.slopes[0] < figures.slopes[1]


def test_band_above_the_first_point_fails(tmp_path):
    folder = flicker_copy(tmp_path)
    with pytest.raises(ResolveFileError, match="can only be widened"):
        cell_results(folder, band_start=2.0)


@pytest.mark.parametrize("frequency", [np.array([1.0, 100.0, 1e4]), np.array([1.0])])
def test_a_spectrum_without_a_lowest_decade_fails(frequency):
    with pytest.raises(ResolveFileError, match="a slope needs 2"):
        low_slope(frequency, np.ones(frequency.size))


# THE SCRIPT

def test_script_on_a_run_folder(tmp_path):
    folder = flicker_copy(tmp_path)
    result = run_script(str(folder))
    assert result.returncode == 0, result.stderr
    row = result.stdout.splitlines()[2].split(" | ")
    figures = noise_band.band_figures(folder, YEAR_BAND_START)
    assert float(row[1]) == pytest.approx(figures.measured_pct, abs=5e-5)
    assert float(row[2]) == pytest.approx(figures.widened_pct, abs=5e-5)


@pytest.mark.parametrize("edit, message", [
    (lambda folder: (folder / "noise_7_14.txt").unlink(), "noise_7_14.txt: cannot be read"),
    (lambda folder: (folder / "cell_figures.txt").unlink(), "cell_figures.txt: cannot be read"),
    (lambda folder: (folder / "noise_0_0.txt").write_text(
        (folder / "noise_0_0.txt").read_text().replace("e-11", "e-11x", 1)), "not a number"),
    (lambda folder: (folder / "noise_0_0.txt").write_text(
        "\n".join((folder / "noise_0_0.txt").read_text().splitlines()[:6]) + "\n"),
     "different frequency grids"),
])
def test_missing_or_garbled_spectrum_fails(tmp_path, edit, message):
    folder = flicker_copy(tmp_path)
    edit(folder)
    result = run_script(str(folder))
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_a_run_of_another_tree_fails(tmp_path):
    folder = flicker_copy(tmp_path)
    path = folder / "cell_figures.txt"
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[-1] = repr(float(fields[-1]) * 0.5)
    path.write_text("\n".join([lines[0], " ".join(fields)] + lines[2:]) + "\n")
    result = run_script(str(folder))
    assert result.returncode == 1
    assert "differs from the run's cell_figures.txt" in result.stderr


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_of_a_corner_in_either_order(tmp_path, order):
    run = tmp_path / "run"
    posted(good_copy(run / "spec" / "resolve" / "tt_sample_1"))
    flicker_copy(run / "spec" / "resolve" / "tt_sample_2")
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        + "".join(f"noise_flips,tt sample {sample},0.5,%,schematic\n" for sample in order))
    result = run_script("--run", str(run))
    assert result.returncode == 0, result.stderr
    worst = result.stdout.splitlines()[-1]
    assert worst.startswith("| tt | 2 |")
    assert worst.count("(tt sample 2)") == 2


def test_corner_table_picks_each_band_on_its_own():
    figures = [noise_band.BandFigures("ff sample 1", "ff", 0.5, 0.9, [-0.9], 50.0),
               noise_band.BandFigures("ff sample 2", "ff", 0.7, 0.8, [-0.8], 40.0)]
    for listed in (figures, figures[::-1]):
        row = noise_band.corner_table(listed, YEAR_BAND_START)[-1]
        assert "0.7000 (ff sample 2)" in row and "0.9000 (ff sample 1)" in row
        assert row.endswith("| -0.900 to -0.800 |")


def test_a_listed_run_that_is_missing_fails(tmp_path):
    run = tmp_path / "run"
    posted(good_copy(run / "spec" / "resolve" / "tt_sample_1"))
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                             "noise_flips,tt sample 1,0.5,%,schematic\n"
                                             "noise_flips,tt sample 2,0.5,%,schematic\n")
    result = run_script("--run", str(run))
    assert result.returncode == 1
    assert "tt_sample_2" in result.stderr
