import os
import subprocess
import sys
from pathlib import Path

import pytest

from puf.uniqueness import SEEDS, seed_deck, uniqueness_figures

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "uniqueness_stub"
SCRIPT = ROOT / "benches" / "uniqueness.py"


# DECK AND FIGURES

def test_seed_deck_order():
    lines = seed_deck(105, "/h.spice", "/n.spice", "/core.spi", "/tran.spi").splitlines()
    assert lines[1:] == [".option seed=105", ".include /h.spice", ".param MC_MM_SWITCH=1",
                         ".include /n.spice", ".include /core.spi", ".include /tran.spi", ".end"]


def test_eight_fixed_seeds():
    assert SEEDS == (101, 102, 103, 104, 105, 106, 107, 108)


def test_figures_of_known_responses():
    responses = {1: [1, 1, 0, 0], 2: [1, 0, 0, 0], 3: [1, 1, 1, 0]}
    assert uniqueness_figures(responses) == {
        "fhd_pct": pytest.approx(100 / 3), "ones_pct_min": 25.0, "ones_pct_max": 75.0}


def test_ones_extremes_in_both_orders():
    low, high = [1, 0, 0, 0], [1, 1, 1, 0]
    for responses in ({1: low, 2: high}, {1: high, 2: low}):
        figures = uniqueness_figures(responses)
        assert (figures["ones_pct_min"], figures["ones_pct_max"]) == (25.0, 75.0)


# COMMAND ON THE STUB CIRCUIT

@pytest.fixture
def signoff_files(tmp_path):
    (tmp_path / "init").mkdir()
    (tmp_path / "init" / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (tmp_path / "header.spice").write_text(".param MC_MM_SWITCH=0\n.option seed=1\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return {
        "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SPICE_USERINIT_DIR": str(tmp_path / "init"),
    }


def run_command(files, tran=STUB / "resolve_tran.spi", *options):
    environment = dict(os.environ, **files)
    arguments = [sys.executable, str(SCRIPT), "--core", str(STUB / "resolve_core.spi"),
                 "--tran", str(tran), *options]
    return subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True, text=True)


def test_stub_gives_known_figures(signoff_files):
    # Each seed inverts its own 32 cells, so every pair differs in 64 of 256.
    # Of the 100 ones, 13 or 12 fall among a seed's 32 cells: 106 or 108 ones.
    result = run_command(signoff_files)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "fhd_pct = 25", "ones_pct_min = 41.4062", "ones_pct_max = 42.1875"]
    work = Path(signoff_files["SIGNOFF_DIR"])
    assert sorted(path.name for path in work.iterdir()) == [f"seed_{seed}" for seed in SEEDS]


def test_fewer_jobs_give_the_same_figures(signoff_files):
    result = run_command(signoff_files, STUB / "resolve_tran.spi", "--jobs", "2")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "fhd_pct = 25"


def test_ngspice_error_fails(signoff_files, tmp_path):
    tran = tmp_path / "broken_tran.spi"
    tran.write_text((STUB / "resolve_tran.spi").read_text().replace("v(mid)", "v(nowhere)"))
    result = run_command(signoff_files, tran)
    assert result.returncode != 0
    assert "seed 101: ngspice reported" in result.stderr
    assert result.stdout == ""


def test_short_response_file_fails(signoff_files, tmp_path):
    tran = tmp_path / "short_tran.spi"
    tran.write_text((STUB / "resolve_tran.spi").read_text().replace("repeat 256", "repeat 255"))
    result = run_command(signoff_files, tran)
    assert result.returncode != 0
    assert "seed 108: " in result.stderr and "found 255" in result.stderr
    assert result.stdout == ""


def test_missing_response_file_fails(signoff_files, tmp_path):
    tran = tmp_path / "silent_tran.spi"
    tran.write_text(".control\ntran 1n 2n\n.endc\n")
    result = run_command(signoff_files, tran)
    assert result.returncode != 0
    assert "cells_corner.txt: cannot be read" in result.stderr


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"])
def test_missing_environment_fails(signoff_files, name):
    files = dict(signoff_files)
    files[name] = ""
    result = run_command(files)
    assert result.returncode != 0
    assert name in result.stderr or "start-up file" in result.stderr
    assert result.stdout == ""


def test_missing_core_fails(signoff_files):
    environment = dict(os.environ, **signoff_files)
    result = subprocess.run([sys.executable, str(SCRIPT), "--core", "nowhere.spi"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "resolve core" in result.stderr
