import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_tilt"
SOURCES = ["rtl/puf_pkg.sv", "rtl/puf_seq.sv", "rtl/puf_model.sv", "tests/cases/model_tilt/tilt_tb.sv"]
NANO = 1e-9
PERIOD = 20e-9
VDD = 1.8
DRAW = 3.0e-6
NORMAL, TOWARD_ONE, TOWARD_ZERO, FOURTH_CODE = 0, 1, 2, 3

ENROLLMENT_LINE = re.compile(r"^enrollment (\d+) energy (\S+) words((?: [0-9a-fx]{4}){16})$")


# BENCH

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the PATH")
    output = tmp_path_factory.mktemp("tilt") / "tilt_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(output), *SOURCES], cwd=ROOT, check=True)
    return output


def run(bench, params, tilt, enrollments=1, noise=0, seed=1, fault=None):
    command = ["vvp", "-n", str(bench), f"+puf_params={CASES / params}", f"+puf_noise={noise}",
               f"+puf_seed={seed}", f"+tilt={tilt}", f"+enrollments={enrollments}"]
    if fault:
        command.append(f"+hold_fault={fault}")
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)


def enrollments(bench, params, tilt, count=1, **options):
    """Energy and words of each enrollment; bits as {(row, column): [bit of each enrollment]}."""
    result = run(bench, params, tilt, count, **options)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FATAL" not in result.stdout + result.stderr
    found = [ENROLLMENT_LINE.match(line) for line in result.stdout.splitlines()]
    found = [match for match in found if match]
    assert [int(match[1]) for match in found] == list(range(count))
    energies = [float(match[2]) for match in found]
    words = [match[3].split() for match in found]
    return energies, words, result.stdout


def bits(words, row, column):
    """One cell's bit in each enrollment; None where the word is unknown."""
    return [None if "x" in enrollment[row] else (int(enrollment[row], 16) >> column) & 1 for enrollment in words]


def responses(params):
    cells = {}
    for line in (CASES / params).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "cell":
            cells[int(fields[1]), int(fields[2])] = (int(fields[3]), float(fields[4]), float(fields[5]))
    assert len(cells) == 256
    return cells


def response_words(cells):
    return [f"{sum(cells[row, column][0] << column for column in range(16)):04x}" for row in range(16)]


# A CELL INSIDE THE WINDOW
# window.txt: I_sunk 1.5 nA, so I_TILT_eff 0.75 nA. Cell 0 0 (response 0) and
# cell 0 1 (response 1) are bracketed at [0.6, 1.2] nA. An opposing tilt reverses
# a cell when its drawn x lies below 0.75 nA, a quarter of the bracket. Over 400
# enrollments the count is binomial (400, 0.25): mean 100, sigma 8.7, and the test
# takes 100 +- 4 sigma, 65 to 135 (16% to 34%). Taking I_sunk in bracket units
# would reverse every enrollment (100%); ignoring the tilt, none.

WINDOW_COUNT = 400


@pytest.mark.parametrize("tilt, opposed, own", [(TOWARD_ONE, (0, 0), (0, 1)), (TOWARD_ZERO, (0, 1), (0, 0))])
def test_cell_in_the_window_reverses_a_quarter_of_the_time(bench, tilt, opposed, own):
    cells = responses("window.txt")
    _, words, _ = enrollments(bench, "window.txt", tilt, WINDOW_COUNT, seed=5)
    reversed_count = sum(bit != cells[opposed][0] for bit in bits(words, *opposed))
    assert 65 <= reversed_count <= 135, f"{reversed_count} of {WINDOW_COUNT}"
    assert bits(words, *own) == [cells[own][0]] * WINDOW_COUNT
    others = [(row, column) for row in range(16) for column in range(16) if (row, column) not in (opposed, own)]
    for row, column in others:
        assert set(bits(words, row, column)) == {cells[row, column][0]}


# EITHER DIRECTION ON CELLS OF EITHER RESPONSE
# directions.txt: I_TILT_eff 1.2 nA. Brackets [0, 0.15], [0.3, 0.6] and [0.6, 1.2] nA
# lie below it and [1.2, 2.4] and [2.4, top] above, each with both responses.

@pytest.mark.parametrize("tilt, toward", [(TOWARD_ONE, 1), (TOWARD_ZERO, 0)])
def test_each_direction_reverses_only_the_weak_cells_of_the_other_response(bench, tilt, toward):
    cells = responses("directions.txt")
    _, words, _ = enrollments(bench, "directions.txt", tilt, 20, seed=3)
    for (row, column), (response, low, high) in cells.items():
        seen = set(bits(words, row, column))
        if response != toward and 0 <= high <= 1.2 * NANO:
            assert seen == {toward}, (row, column)
        else:
            assert seen == {response}, (row, column)


def test_weak_cells_are_there_in_both_responses():
    cells = responses("directions.txt")
    weak = [response for response, low, high in cells.values() if 0 <= high <= 1.2 * NANO]
    assert sorted(set(weak)) == [0, 1] and len(weak) == 6
    assert any(low == 0.3 * NANO and high == 0.6 * NANO for _, low, high in cells.values())


@pytest.mark.parametrize("tilt", [NORMAL, FOURTH_CODE])
def test_no_tilt_gives_the_responses(bench, tilt):
    cells = responses("directions.txt")
    _, words, _ = enrollments(bench, "directions.txt", tilt, 3)
    assert words == [response_words(cells)] * 3


# CELLS ABOVE THE TOP STEP

@pytest.mark.parametrize("tilt", [TOWARD_ONE, TOWARD_ZERO])
def test_cell_above_the_top_is_never_reversed(bench, tilt):
    cells = responses("unbounded.txt")
    assert {(low, high) for _, low, high in cells.values()} == {(2.4 * NANO, -1.0)}
    _, words, _ = enrollments(bench, "unbounded.txt", tilt, 10)
    assert words == [response_words(cells)] * 10


def test_tilt_above_an_open_bracket_stops_the_model(bench):
    # cell 2 7: LOW 1.2 nA, HIGH -1, response 0; a tilt of 1.5 nA toward 1 opposes it
    result = run(bench, "undecidable.txt", TOWARD_ONE)
    assert result.returncode != 0
    output = result.stdout + result.stderr
    assert "FATAL" in output and "cell 2 7" in output
    assert "enrollment 0" not in output


def test_open_bracket_under_a_tilt_toward_its_own_response_is_kept(bench):
    cells = responses("undecidable.txt")
    _, words, _ = enrollments(bench, "undecidable.txt", TOWARD_ZERO, 2)
    assert words == [response_words(cells)] * 2


# NOISE WITH THE TILT
# noisy.txt: cells 5 5 (response 1) and 5 6 (response 0) at [0, 0.15] nA with a
# sigma of 1 nA, I_TILT_eff 1.2 nA. Toward 1, cell 5 5 reverses when n - 1.2 nA > x
# and cell 5 6 when n + 1.2 nA > x. A swapped sign gives 0.88 for the first and
# 0.10 for the second.

def reversal_probability(shift, low, high, sigma, steps=2000):
    """Mean over x uniform in [low, high] of P(sigma * N(0, 1) + shift > x)."""
    total = 0.0
    for step in range(steps):
        x = low + (high - low) * (step + 0.5) / steps
        total += 0.5 * math.erfc((x - shift) / sigma / math.sqrt(2))
    return total / steps


def test_noise_adds_to_an_opposing_tilt_and_fights_an_own_one(bench):
    count = 400
    _, words, _ = enrollments(bench, "noisy.txt", TOWARD_ONE, count, noise=1, seed=9)
    for (row, column), response, shift in (((5, 5), 1, -1.2 * NANO), ((5, 6), 0, 1.2 * NANO)):
        probability = reversal_probability(shift, 0.0, 0.15 * NANO, 1.0 * NANO)
        counted = sum(bit != response for bit in bits(words, row, column))
        spread = 4 * math.sqrt(count * probability * (1 - probability))
        assert abs(counted - count * probability) < spread, ((row, column), counted, count * probability)


# ENERGY
# A tilt toward 1 holds BLB from the end of eq to the PCH fall, and BL until the
# PCH rise, so either hold is high for (WAKE_CYCLES - EQ_CYCLES) + PRECHARGE_CYCLES,
# 20 + 32 = 52 cycles; summing both holds would give 72.

@pytest.mark.parametrize("tilt", [TOWARD_ONE, TOWARD_ZERO])
def test_tilt_energy_adds_the_hold_current_over_the_hold(bench, tilt):
    normal, _, _ = enrollments(bench, "directions.txt", NORMAL)
    tilted, _, _ = enrollments(bench, "directions.txt", tilt)
    assert tilted[0] - normal[0] == pytest.approx(VDD * DRAW * 52 * PERIOD, rel=1e-6)


def test_normal_energy_does_not_see_the_hold_current(bench):
    with_draw, _, _ = enrollments(bench, "directions.txt", NORMAL, 2)
    without_draw, _, _ = enrollments(bench, "directions_no_draw.txt", NORMAL, 2)
    assert with_draw == without_draw


# HOLDS THAT SHOW NO MODE

@pytest.mark.parametrize("fault, reason", [("both", "were 11 while PCH was high"),
                                           ("moved", "changed at")])
def test_holds_that_show_no_mode_leave_the_cells_undecided(bench, fault, reason):
    _, words, output = enrollments(bench, "directions.txt", TOWARD_ONE, 1, fault=fault)
    assert output.count("cells undecided") == 1
    assert reason in output
    assert words == [["xxxx"] * 16]


# PARAMETER FILES

@pytest.mark.parametrize("name", sorted(path.name for path in CASES.glob("bad_*.txt")))
def test_bad_tilt_line_is_fatal(bench, name):
    result = run(bench, name, NORMAL)
    output = result.stdout + result.stderr
    assert result.returncode != 0
    assert "FATAL" in output and "tilt" in output
    assert "enrollment 0" not in output


def test_bad_tilt_cases_are_there():
    names = {path.name for path in CASES.glob("bad_*.txt")}
    assert {"bad_missing_tilt.txt", "bad_double_tilt.txt", "bad_garbled_tilt.txt"} <= names
