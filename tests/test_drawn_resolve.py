import os
import re
import shutil
import stat
import sys

import numpy as np
import pytest

from puf import drawn_resolve
from puf.drawn_resolve import deck_text, drawn_results, resolve_drawn
from puf.resolve import resolve_results
from puf.resolve_files import ResolveFileError
from puf.runs import RunError
from test_resolve_post import GOOD

SCHEMATIC = re.compile(r"v\(xr(\d+)\.xc(\d+)\.(qb|q)\)")


def drawn_copy(folder):
    """The known run with its waves under the extracted array's node names, and no reference or loop files."""
    shutil.copytree(GOOD, folder, dirs_exist_ok=True)
    for name in ("cells_ref.txt", "loop.txt"):
        (folder / name).unlink()
    for path in folder.glob("wave_*.txt"):
        path.write_text(SCHEMATIC.sub(r"v(xarr.xr\1_xc\2_\3)", path.read_text()))
    return folder


# DECK

def test_deck_includes_in_order():
    lines = deck_text("/run/header.spice", "/run/cells.spice").splitlines()
    assert lines[0].startswith("* ")
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes[:2] == ["/run/header.spice", "/run/cells.spice"]
    assert [path.rsplit("/", 1)[1] for path in includes[2:]] == ["drawn_core.spi", "drawn_probes.spi",
                                                                 "drawn_steps.spi"]
    assert all(path.startswith("/") for path in includes)
    assert lines[-1] == ".end"


def test_deck_fragments_exist():
    for path in (drawn_resolve.CORE, drawn_resolve.PROBES, drawn_resolve.STEPS):
        assert path.is_file()
    steps = drawn_resolve.STEPS.read_text()
    assert "cells_ref.txt" not in steps and "loop.txt" not in steps
    assert "xr0.xc" not in steps


# RESULTS

def test_drawn_results_match_the_schematic_reading(tmp_path):
    figures, cells = drawn_results(drawn_copy(tmp_path / "drawn"))
    schematic_figures, schematic_cells = resolve_results(shutil.copytree(GOOD, tmp_path / "schematic"))
    assert list(figures) == ["ones_pct", "noise_flip_pct", "noise_sigma_pa", "noise_sigma_max_pa", "noise_bound_pct"]
    for name in figures:
        assert figures[name] == schematic_figures[name], name
    for name in ("response", "low", "high", "sigma", "flip_probability"):
        assert np.array_equal(getattr(cells, name), getattr(schematic_cells, name)), name
    assert figures["noise_flip_pct"] == 100 * float(np.mean(cells.flip_probability))


def test_schematic_node_names_fail_on_the_drawn_reading(tmp_path):
    folder = shutil.copytree(GOOD, tmp_path / "run")
    with pytest.raises(ResolveFileError, match=r"wave_base_0.txt: expected the header 'time v\(xarr.xr0_xc0_q\)"):
        drawn_results(folder)


@pytest.mark.parametrize("name", ["cells_corner.txt", "bisect.txt", "noise.txt", "noise_0_0.txt", "timing.txt",
                                  "wave_base_5.txt", "wave_step3_15.txt"])
def test_missing_file_fails(tmp_path, name):
    folder = drawn_copy(tmp_path)
    (folder / name).unlink()
    with pytest.raises(ResolveFileError, match=name):
        drawn_results(folder)


def test_garbled_wave_fails(tmp_path):
    folder = drawn_copy(tmp_path)
    path = folder / "wave_step2_7.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-01", "e-0q", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ResolveFileError, match="wave_step2_7.txt:6"):
        drawn_results(folder)


# RUNS

def fake_ngspice(tmp_path, monkeypatch, body):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!{sys.executable}\nimport shutil, sys\n{body}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def test_run_writes_the_deck_and_reads_its_files(tmp_path, monkeypatch):
    source = drawn_copy(tmp_path / "source")
    fake_ngspice(tmp_path, monkeypatch, f"shutil.copytree({str(source)!r}, '.', dirs_exist_ok=True)")
    folder = tmp_path / "run"
    figures, cells = resolve_drawn(folder, "/h.spice", "/n.spice")
    assert (folder / "deck.sp").read_text() == deck_text("/h.spice", "/n.spice")
    assert figures == drawn_results(source)[0]
    assert cells.response.sum() == 97


def test_run_with_an_error_fails_and_leaves_no_old_files(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "print('Error: no such vector xarr.xr0_xc0_g')")
    folder = drawn_copy(tmp_path / "run")
    with pytest.raises(RunError, match="no such vector"):
        resolve_drawn(folder, "/h.spice", "/n.spice")
    assert not list(folder.glob("wave_*.txt")) and not (folder / "bisect.txt").exists()


def test_run_that_writes_nothing_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "pass")
    folder = drawn_copy(tmp_path / "run")
    with pytest.raises(ResolveFileError, match="timing.txt: cannot be read"):
        resolve_drawn(folder, "/h.spice", "/n.spice")
