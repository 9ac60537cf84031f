import importlib.util
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from puf import poisson_binomial

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_params"
EXAMPLE = CASES / "example.txt"
NOISY = CASES / "noisy_cell.txt"
NOISY_CELL = (3, 5)
PERIOD = 20e-9
CELLS = 256
SOURCES = ["rtl/puf_pkg.sv", "rtl/puf_seq.sv", "rtl/puf_model.sv"]


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


enroll = load_script("enroll")
records = load_script("model_enrollments")


# BENCHES

def compile_bench(folder, top_file, name):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the PATH")
    output = folder / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(output), *SOURCES, top_file], cwd=ROOT, check=True)
    return output


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("model"), "tb/puf_model_tb.sv", "puf_model_tb")


@pytest.fixture(scope="module")
def short_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("short"), "tests/cases/model_params/short_phases_tb.sv", "short")


def run(bench, *arguments):
    return subprocess.run(["vvp", "-n", str(bench), *arguments], cwd=ROOT, capture_output=True, text=True,
                          check=False)


def figures(bench, params, *arguments):
    result = run(bench, f"+puf_params={params}", *arguments)
    assert result.returncode == 0, result.stdout + result.stderr
    return enroll.read_bench_output(result.stdout)


# KNOWN ANSWERS FROM THE FILE

def package():
    text = (ROOT / "rtl" / "puf_pkg.sv").read_text()
    return {name: int(value) for name, value in re.findall(r"localparam int (\w+)\s*=\s*(\d+);", text)}


def parameters(path):
    phases, cells = {}, {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "vdd":
            vdd = float(fields[1])
        elif fields[0] == "phase":
            phases[fields[1]] = (float(fields[2]), float(fields[3]))
        elif fields[0] == "cell_precharge":
            cell = (float(fields[1]), float(fields[2]))
        elif fields[0] == "cell":
            cells[int(fields[1]), int(fields[2])] = int(fields[3])
    return vdd, phases, cell, cells


def response_words(cells):
    return [sum(cells[row, column] << column for column in range(16)) for row in range(16)]


def test_enrollment_energy_by_hand(bench):
    vdd, phases, (cell_charge, cell_current), _ = parameters(EXAMPLE)
    counts = package()
    # Cycles as the pins show them, from a request at a falling edge to rd_en: the
    # synchroniser takes 2.5 cycles, and rd_en rises half a cycle into the read phase.
    cycles = {"standby": 2.5, "wake": counts["WAKE_CYCLES"], "precharge": counts["PRECHARGE_CYCLES"],
              "ramp": counts["RAMP_STEPS"] * counts["STEP_CYCLES"], "latch": counts["LATCH_CYCLES"] + 0.5}
    charge = CELLS * cell_charge + CELLS * cell_current * cycles["precharge"] * PERIOD
    for name, length in cycles.items():
        start, current = phases[name]
        charge += current * length * PERIOD + (start if name != "standby" else 0.0)
    result = figures(bench, EXAMPLE, "+puf_noise=0")
    assert result["enroll_energy_pj"] == pytest.approx(1e12 * vdd * charge, rel=1e-3)


def test_read_energy_by_hand(bench):
    vdd, phases, _, _ = parameters(EXAMPLE)
    read_charge, read_current = phases["read"]
    # 16 reads, from rd_en at a falling edge to the 17th rising edge
    expected = 1e12 * vdd * (16 * read_charge + read_current * 16.5 * PERIOD)
    assert figures(bench, EXAMPLE, "+puf_noise=0")["read_energy_pj"] == pytest.approx(expected, rel=1e-3)


def test_words_without_noise_are_the_responses(bench):
    cells = parameters(EXAMPLE)[3]
    result = figures(bench, EXAMPLE, "+puf_noise=0", "+enrollments=3")
    assert result["words"] == response_words(cells)
    assert result["noise_flips"] == 0
    assert result["enrollments"] == 3


def flips_of(bench, params, seed, enrollments, path):
    result = figures(bench, params, f"+puf_seed={seed}", f"+enrollments={enrollments}", f"+flips={path}")
    flips = [int(line) for line in path.read_text().split()]
    assert len(flips) == enrollments
    assert sum(flips) == result["noise_flips"]
    assert result["model_noise_flip_pct"] == pytest.approx(100 * sum(flips) / (CELLS * enrollments), abs=1e-6)
    return flips, result


def test_one_seed_repeats_and_two_seeds_differ(bench, tmp_path):
    first, _ = flips_of(bench, EXAMPLE, 11, 60, tmp_path / "first.txt")
    again, _ = flips_of(bench, EXAMPLE, 11, 60, tmp_path / "again.txt")
    other, _ = flips_of(bench, EXAMPLE, 12, 60, tmp_path / "other.txt")
    assert sum(first) > 0
    assert first == again
    assert first != other


def test_wide_sigma_flips_half_the_time_and_narrow_never(bench, tmp_path):
    cells = parameters(NOISY)[3]
    enrollments = 400
    flips, result = flips_of(bench, NOISY, 3, enrollments, tmp_path / "flips.txt")
    # Only the noisy cell can flip, so no enrollment has more than one flip.
    assert set(flips) <= {0, 1}
    assert abs(sum(flips) - enrollments / 2) < 4 * math.sqrt(enrollments / 4)
    words = response_words(cells)
    row, column = NOISY_CELL
    for word_row, (word, expected) in enumerate(zip(result["words"], words)):
        assert word ^ expected in ((0, 1 << column) if word_row == row else (0,))


def test_flip_count_lies_in_the_law_of_the_cells(bench, tmp_path):
    cells = records.read_cells(EXAMPLE)
    enrollments = 200
    flips, _ = flips_of(bench, EXAMPLE, 5, enrollments, tmp_path / "flips.txt")
    law = poisson_binomial.total_law([cell.probability for cell in cells], enrollments)
    low, high = poisson_binomial.interval(law, 0.999)
    assert low <= sum(flips) <= high


@pytest.mark.parametrize("name", sorted(path.name for path in CASES.glob("bad_*.txt")) + ["no_such_file.txt"])
def test_bad_parameter_file_is_fatal(bench, name):
    result = run(bench, f"+puf_params={CASES / name}")
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert "enroll_energy_pj" not in result.stdout


def test_bad_cases_are_there():
    assert len(list(CASES.glob("bad_*.txt"))) >= 8


@pytest.mark.parametrize("argument", ["+puf_seed=abc", "+puf_seed=-1", "+puf_noise=2", "+puf_noise=x",
                                      "+enrollments=0", "+enrollments=two"])
def test_bad_plusarg_is_fatal(bench, argument):
    result = run(bench, f"+puf_params={EXAMPLE}", argument)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


# PHASES CUT SHORT

@pytest.mark.parametrize("argument, reason", [
    ("+wake_cycles=31", "wake phase"), ("+precharge_cycles=31", "PCH was high for 31"),
    ("+ramp_steps=7", "7 step bits"), ("+precharge_cycles=0", "no precharge")])
def test_short_phase_leaves_the_cells_undecided(short_bench, argument, reason):
    words = response_words(parameters(EXAMPLE)[3])
    result = run(short_bench, f"+puf_params={EXAMPLE}", "+puf_noise=0", argument)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("cells undecided") == 1
    assert reason in result.stdout
    assert "first_word xxxx" in result.stdout
    assert f"second_word {words[0]:04x}" in result.stdout


def test_whole_phases_decide_and_standby_reads_zero(short_bench):
    words = response_words(parameters(EXAMPLE)[3])
    result = run(short_bench, f"+puf_params={EXAMPLE}", "+puf_noise=0")
    assert result.returncode == 0
    assert "undecided" not in result.stdout
    assert f"first_word {words[0]:04x}" in result.stdout
    assert "first_standby_word 0000" in result.stdout
    assert "second_standby_word 0000" in result.stdout


# OUTPUT OF THE BENCH

GOOD_OUTPUT = "\n".join(
    ["enroll_energy_pj = 102.5", "read_energy_pj = 40.25", "enrollments = 2", "noise_flips = 3",
     "model_noise_flip_pct = 0.5859"] + [f"word {row} {row * 0x1111:04x}" for row in range(16)])


def test_bench_output_is_read():
    result = enroll.read_bench_output(GOOD_OUTPUT)
    assert result["enroll_energy_pj"] == 102.5
    assert result["noise_flips"] == 3
    assert result["words"][15] == 0xffff
    assert result["words"][1] == 0x1111


@pytest.mark.parametrize("change", [
    lambda text: text.replace("noise_flips = 3\n", ""),
    lambda text: text.replace("word 7 7777\n", ""),
    lambda text: text.replace("word 7 7777", "word 7 77x7"),
    lambda text: text.replace("read_energy_pj = 40.25", "read_energy_pj = nothing"),
    lambda text: text + "\nnoise_flips = 4",
    lambda text: "",
])
def test_garbled_bench_output_is_refused(change):
    with pytest.raises(enroll.BenchError):
        enroll.read_bench_output(change(GOOD_OUTPUT))


def test_enrollment_table_places_each_row():
    text = enroll.format_enrollment(enroll.read_bench_output(GOOD_OUTPUT), "p.txt", 1)
    lines = text.splitlines()
    assert lines[2].split() == ["row", "word"] * 4
    assert lines[3].split() == ["0", "0000", "4", "4444", "8", "8888", "12", "cccc"]
    assert "3 of 256" in text
    assert "102.50 pJ" in text


# ENROLLMENT RECORD

def test_record_reads_the_cells_with_their_probabilities():
    cells = records.read_cells(NOISY)
    noisy = cells[NOISY_CELL[0] * 16 + NOISY_CELL[1]]
    assert (noisy.row, noisy.column) == NOISY_CELL
    assert noisy.probability == pytest.approx(0.5, abs=1e-3)
    unbounded = next(cell for cell in records.read_cells(EXAMPLE) if math.isinf(cell.high))
    assert unbounded.probability == pytest.approx(0.5 * math.erfc(unbounded.low / unbounded.sigma / math.sqrt(2)))


@pytest.mark.parametrize("name", ["bad_missing_cell.txt", "bad_short_line.txt", "bad_infinite_high.txt",
                                  "bad_duplicate_cell.txt", "bad_response.txt", "bad_unknown_digit.txt",
                                  "no_such_file.txt"])
def test_record_refuses_a_bad_parameter_file(name):
    with pytest.raises(records.RecordError):
        records.read_cells(CASES / name)


def test_record_flips_file(tmp_path):
    path = tmp_path / "flips.txt"
    path.write_text("0\n2\n1\n0\n")
    assert list(records.read_flips(path, 4)) == [0, 2, 1, 0]
    with pytest.raises(records.RecordError):
        records.read_flips(path, 5)
    path.write_text("0\n-1\n")
    with pytest.raises(records.RecordError):
        records.read_flips(path, 2)
    with pytest.raises(records.RecordError):
        records.read_flips(tmp_path / "missing.txt", 2)


def test_record_summary_against_a_known_law():
    flips = np.array([0, 1, 0, 2, 0, 0, 1, 0])
    summary = records.summarize(flips, [0.1, 0.2])
    assert list(summary["counted"]) == [5, 2, 1]
    assert summary["total"] == 4
    assert summary["expected"] == pytest.approx(8 * 0.3)
    assert summary["law"] == pytest.approx([0.72, 0.26, 0.02])
    assert summary["model_pct"] == pytest.approx(100 * 4 / (256 * 8))
    low, high = summary["interval"]
    assert low <= 2 <= high and summary["inside"]
    assert not records.summarize(np.full(8, 2), [0.1, 0.2])["inside"]
