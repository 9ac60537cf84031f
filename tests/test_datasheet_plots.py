import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from puf.recorded_run import RecordError, printed, read_values, row_values, upper_limit

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "tests" / "cases" / "datasheet" / "run"

sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402


def run_copy(tmp_path):
    return Path(shutil.copytree(RUN, tmp_path / "run"))


def replace_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# KNOWN POINTS

def test_balancing_points_of_the_known_run():
    points = datasheet_plots.balancing_points(RUN)
    assert list(points) == ["tt", "ff"]
    for corner, base in (("tt", 100e-12), ("ff", 300e-12)):
        cells = points[corner]
        assert cells.runs == 1
        assert cells.sigma.size == 256
        assert cells.sigma[0] == pytest.approx(base, rel=1e-12)
        assert cells.sigma[255] == pytest.approx(base + 255e-12, rel=1e-12)
        # [0, 75 pA], [300, 450 pA], [1.2 nA, no upper end], [600 pA, 1.2 nA]
        assert cells.current[:4] == pytest.approx([37.5e-12, 375e-12, 1.2e-9, 900e-12], rel=1e-12)
        assert list(cells.bounded[:4]) == [True, True, False, True]
        assert np.count_nonzero(~cells.bounded) == 64


def test_env_flip_points_and_limits_of_the_known_run():
    groups, limit, stretch = datasheet_plots.env_flip_points(RUN)
    assert [group.label for group in groups] == ["tt", "ss", "ss, drawn"]
    assert groups[0].samples == [1, 2] and groups[0].flips == [0.0, 0.390625]
    assert groups[1].flips == [0.78125, 0.390625]
    assert groups[2].flips == [1.171875, 0.0]
    assert (limit, stretch) == (5.0, 3.0)


def test_energy_samples_of_the_known_run():
    samples = datasheet_plots.energy_samples(RUN)
    assert [entry.sample for entry in samples] == [1, 2]
    first, second = samples
    assert first.transistors == {"wake": 16.5, "precharge": 61.25, "ramp": 10.5, "latch": 2.5, "read": 39.75}
    assert first.model == {"wake": 20.25, "precharge": 57.75, "ramp": 9.0, "latch": 2.3, "read": 35.5}
    assert second.transistors["precharge"] == 63.5 and second.model["read"] == 34.75


def test_upper_limit_reads_the_named_row_only():
    report = RUN / "report.json"
    assert upper_limit(report, "env_flips") == 5.0
    assert upper_limit(report, "env_flips_drawn") == 4.0
    assert upper_limit(report, "env_flips_stretch") == 3.0
    assert upper_limit(report, "uniqueness") == 58.0


def test_values_keep_corner_and_sample():
    values = read_values(RUN / "spec" / "values.csv")
    uniqueness = row_values(values, "uniqueness")
    assert [(value.corner, value.sample, value.value, value.unit) for value in uniqueness] == [("tt", 0, 49.2, "%")]
    assert [value.sample for value in row_values(values, "env_flips", ["ss"])] == [1, 2]


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("name", ["report.json", "spec/values.csv", "spec/resolve/ff_sample_1/cell_figures.txt",
                                  "spec/model/tt_sample_2/command.log", "spec/readout/tt_sample_1/run.log"])
def test_missing_file_fails(tmp_path, capsys, name):
    run = run_copy(tmp_path)
    (run / name).unlink()
    assert datasheet_plots.main(["--run", str(run), "--out", str(tmp_path / "plots")]) == 1
    assert Path(name).name in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


@pytest.mark.parametrize("name, old, new, message", [
    ("spec/values.csv", "env_flips,ss sample 1,0.78125", "env_flips,ss sample 1,0.78x", "not a number"),
    ("spec/values.csv", "env_flips_drawn,ss sample 2,0.0,%,schematic", "env_flips_drawn,ss sample 2,0.0,%",
     "expected 5 fields"),
    ("spec/values.csv", "env_flips,tt sample 2", "env_flips,tt sample 1", "repeats"),
    ("spec/values.csv", "row,where", "row,place", "header"),
    ("spec/resolve/tt_sample_1/cell_figures.txt", "0 0 1 0.0 7.5e-11", "0 0 1 0.0 7.5e-11x", "not a number"),
    ("spec/model/tt_sample_1/command.log", "transistor_ramp_pj = 10.5", "transistor_ramp_pj = ten", "not a number"),
    ("spec/model/tt_sample_1/command.log", "model_latch_pj = 2.3", "model_latch_pj = 2.3\nmodel_latch_pj = 2.3",
     "2 lines 'model_latch_pj = ...'"),
    ("spec/readout/tt_sample_2/run.log", "reads = 16", "reads = 8", "8 reads, expected 16"),
    ("report.json", "(at most 3)", "(at most)", "no 'at most' limit"),
    ("report.json", '"checks"', '"check"', "not a report with a spec check"),
])
def test_garbled_line_fails(tmp_path, capsys, name, old, new, message):
    run = run_copy(tmp_path)
    replace_line(run / name, old, new)
    assert datasheet_plots.main(["--run", str(run), "--out", str(tmp_path / "plots")]) == 1
    assert message in capsys.readouterr().err


def test_a_row_the_run_lacks_fails():
    values = read_values(RUN / "spec" / "values.csv")
    with pytest.raises(RecordError, match="no env_flips values at ff"):
        row_values(values, "env_flips", ["ff"])
    with pytest.raises(RecordError, match="no standby values"):
        row_values(values, "standby")


def test_printed_ignores_other_names(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("read_pj_extra = 1\nq_read = 2\nread_pj = 39.5\n")
    assert printed(log, "read_pj") == 39.5
    with pytest.raises(RecordError, match="0 lines 'energy_pj = ...'"):
        printed(log, "energy_pj")
