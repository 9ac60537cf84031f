import math
from pathlib import Path

import numpy as np
import pytest

from puf import charges, model
from puf.runs import RunError, included_deck, printed_figures
from puf.resolve_files import CellFigures, ResolveFileError

TCLK = 20e-9
TIMES = {"t_wake": 40e-9, "t_pch": 680e-9, "t_ramp": 1320e-9, "t_latch": 1640e-9, "t_read": 1690e-9,
         "t_end": 1720e-9}


def timing_text(reads=2, **changes):
    values = {"vdd": 1.8, "tclk": TCLK, **TIMES, "reads": reads, **changes}
    return "".join(f"{name} {value!r}\n" for name, value in values.items())


def timing(reads=2):
    return charges.Timing(vdd=1.8, tclk=TCLK, reads=reads, **TIMES)


def supply_file(path, time, current):
    lines = [" time drawn"] + [f" {float(t)!r} {float(i)!r}" for t, i in zip(time, current)]
    Path(path).write_text("\n".join(lines) + "\n")


def pulse_supply(static, edges, stop=1740e-9):
    """A static current with a pulse of the given charge (C) just after each edge time.

    The pulse is flat from 0.1 ns to 1.1 ns after its edge, with 0.1 ns ramps, so its
    trapezoidal area is its height times 1.1 ns.
    """
    time = np.union1d(np.linspace(0, stop, int(round(stop / 1e-9)) + 1), [t + d for t in edges for d in (0.0, 0.1e-9, 1.1e-9, 1.2e-9)])
    current = np.full(time.size, static)
    for edge, charge in edges.items():
        current[(time >= edge + 0.1e-9 - 1e-15) & (time <= edge + 1.1e-9 + 1e-15)] += charge / 1.1e-9
    return charges.Supply(time=time, current=current)


# CHARGE OF A WINDOW

def test_constant_current_gives_current_times_length():
    time = np.linspace(0, 2e-6, 81)
    supply = charges.Supply(time=time, current=np.full(time.size, 3e-6))
    assert charges.charge(supply, 0.25e-6, 1.75e-6) == pytest.approx(3e-6 * 1.5e-6)


def test_window_snaps_to_time_points_so_ringing_cancels():
    # A current that swings +-10 uA from step to step about 1 uA, as ngspice's
    # trapezoidal rule leaves it across a capacitor, carries 1 uA on average.
    time = np.arange(0, 101) * 10e-9
    swing = np.where(np.arange(101) % 2 == 0, 10e-6, -10e-6)
    supply = charges.Supply(time=time, current=1e-6 + swing)
    assert charges.charge(supply, 102e-9, 498e-9) == pytest.approx(1e-6 * 400e-9, rel=1e-9)


def test_window_without_a_step_fails():
    supply = charges.Supply(time=np.array([0.0, 1e-6, 2e-6]), current=np.array([1.0, 1.0, 1.0]))
    with pytest.raises(charges.ChargeError):
        charges.charge(supply, 0.9e-6, 1.1e-6)


def test_pulse_counts_only_inside_its_window():
    supply = pulse_supply(0.0, {700e-9: 2e-12})
    assert charges.charge(supply, 680e-9, 720e-9) == pytest.approx(2e-12, rel=1e-3)
    assert charges.charge(supply, 720e-9, 800e-9) == pytest.approx(0.0, abs=1e-18)


def test_window_outside_the_run_fails():
    supply = charges.Supply(time=np.array([0.0, 1e-6]), current=np.array([1.0, 1.0]))
    with pytest.raises(charges.ChargeError):
        charges.charge(supply, 0.5e-6, 2e-6)


def test_phase_splits_edge_charge_from_static_current():
    supply = pulse_supply(1e-6, {TIMES["t_pch"]: 5e-12})
    phase = charges.phase_charge(supply, timing(), "precharge")
    length = TIMES["t_ramp"] - TIMES["t_pch"]
    assert phase.static == pytest.approx(1e-6, rel=1e-6)
    assert phase.edge == pytest.approx(5e-12, rel=1e-3)
    assert phase.total == pytest.approx(5e-12 + 1e-6 * length, rel=1e-3)


def test_read_windows_follow_the_clock_edges():
    first, second = timing().window("read1"), timing().window("read2")
    assert first == pytest.approx((TIMES["t_read"] + TCLK / 2 - 1e-9, TIMES["t_read"] + 1.5 * TCLK - 1e-9))
    assert second[0] == pytest.approx(first[1])
    with pytest.raises(charges.ChargeError):
        timing().window("read3")


def test_combine_takes_sixteen_rows_of_the_difference():
    assert charges.combine(2.0, 3.0, 16) == pytest.approx(18.0)
    assert charges.combine(3.0, 2.0, 16) == pytest.approx(-13.0)


# FILES

def test_supply_file_reads_back(tmp_path):
    supply_file(tmp_path / "supply.txt", [0.0, 1e-9, 2e-9], [1e-3, 2e-3, 3e-3])
    supply = charges.read_supply(tmp_path / "supply.txt")
    assert supply.current[2] == pytest.approx(3e-3)


@pytest.mark.parametrize("text", [" time drawn\n 0 1\n 1e-9 x\n", " time current\n 0 1\n 1e-9 2\n",
                                  " time drawn\n 0 1\n 0 2\n", " time drawn\n 0 1 2\n 1e-9 2 3\n"])
def test_garbled_supply_fails(tmp_path, text):
    (tmp_path / "supply.txt").write_text(text)
    with pytest.raises(ResolveFileError):
        charges.read_supply(tmp_path / "supply.txt")


def test_missing_supply_fails(tmp_path):
    with pytest.raises(ResolveFileError):
        charges.read_supply(tmp_path / "supply.txt")


def test_timing_reads_back(tmp_path):
    (tmp_path / "timing.txt").write_text(timing_text())
    assert charges.read_timing(tmp_path / "timing.txt") == timing()


@pytest.mark.parametrize("changes", [{"t_ramp": 600e-9}, {"reads": 1.5}, {"vdd": -1.8}])
def test_timing_out_of_order_fails(tmp_path, changes):
    (tmp_path / "timing.txt").write_text(timing_text(**changes))
    with pytest.raises(ResolveFileError):
        charges.read_timing(tmp_path / "timing.txt")


def test_timing_without_a_time_fails(tmp_path):
    text = "".join(line + "\n" for line in timing_text().splitlines() if not line.startswith("t_latch"))
    (tmp_path / "timing.txt").write_text(text)
    with pytest.raises(ResolveFileError):
        charges.read_timing(tmp_path / "timing.txt")


# PARAMETERS FROM THE BLOCK RUNS

def block_folder(path, static, edges):
    path.mkdir()
    supply = pulse_supply(static, edges, stop=2.74e-6)
    supply_file(path / "supply.txt", supply.time, supply.current)
    (path / "phases.txt").write_text(timing_text())
    return path


def test_parameters_split_rows_and_cells(tmp_path):
    bare = block_folder(tmp_path / "bare", 1e-6, {TIMES["t_wake"]: 10e-12, TIMES["t_pch"]: 2e-12,
                                                   TIMES["t_ramp"]: 3e-12})
    row = block_folder(tmp_path / "row", 2.6e-6, {TIMES["t_wake"]: 10.5e-12, TIMES["t_pch"]: 4e-12,
                                                   TIMES["t_ramp"]: 3.25e-12})
    _, figures = model.parameters(bare, row)
    assert figures["wake"][0] == pytest.approx(10e-12 + 16 * 0.5e-12, rel=1e-3)
    assert figures["wake"][1] == pytest.approx(1e-6 + 16 * 1.6e-6, rel=1e-6)
    assert figures["ramp"][0] == pytest.approx(3e-12 + 16 * 0.25e-12, rel=1e-3)
    assert figures["precharge"] == pytest.approx((2e-12, 1e-6), rel=1e-3)
    assert figures["cell_precharge"] == pytest.approx((2e-12 / 16, 1.6e-6 / 16), rel=1e-3)
    assert figures["standby"] == pytest.approx((0.0, 1e-6 + 16 * 1.6e-6), rel=1e-6)


def test_parameters_need_equal_timing(tmp_path):
    bare = block_folder(tmp_path / "bare", 1e-6, {})
    row = block_folder(tmp_path / "row", 1e-6, {})
    (row / "phases.txt").write_text(timing_text(t_pch=700e-9))
    with pytest.raises(charges.ChargeError):
        model.parameters(bare, row)


def cell_figures(high):
    response = np.tile([1.0, 0.0], 128)
    return CellFigures(response=response, low=np.full(256, 0.3e-9), high=np.full(256, high),
                       sigma=np.full(256, 2e-12), flip_probability=np.zeros(256))


def test_parameter_file_marks_an_open_bracket():
    figures = {name: (np.float64(1e-12), np.float64(1e-6)) for name in ("standby", "wake", "precharge", "ramp", "latch", "read",
                                                  "cell_precharge")}
    text = model.parameter_text(timing(), figures, cell_figures(math.inf), "tt", 1, (1.2e-9, 2e-6))
    cell_lines = [line.split() for line in text.splitlines() if line.startswith("cell ")]
    assert len(cell_lines) == 256
    assert cell_lines[1][:5] == ["cell", "0", "1", "0", "3e-10"]
    assert cell_lines[0][5] == "-1.0"
    assert "phase wake 1e-12 1e-06" in text
    assert "tilt 1.2e-09 2e-06" in text.splitlines()
    finite = model.parameter_text(timing(), figures, cell_figures(0.6e-9), "tt", 1, (1.2e-9, 2e-6))
    assert "cell 15 15 0 3e-10 6e-10 2e-12" in finite


# MODEL OUTPUT

def test_word_bit_is_its_column():
    words = [0] * 16
    words[2] = 0b100
    bits = model.words_to_bits(words)
    assert np.flatnonzero(bits).tolist() == [2 * 16 + 2]


def test_energy_error_is_a_size_in_both_orders():
    assert model.energy_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model.energy_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert model.energy_error_pct(100.0, 90.0) == pytest.approx(100 / 9)
    with pytest.raises(model.ModelError):
        model.energy_error_pct(90.0, 0.0)


# TILT BLOCK FIGURES

def test_printed_figures_are_read_by_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("i_tilt_eff_mean_corner_na = 1.25\nnoise\ni_vdd_active_na = 300\ni_vddp_active_na = 700\n")
    figures = printed_figures(log, model.TILT_FIGURES)
    assert figures == {"i_tilt_eff_mean_corner_na": 1.25, "i_vdd_active_na": 300.0, "i_vddp_active_na": 700.0}


def test_a_missing_or_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("i_tilt_eff_mean_corner_na = 1.25\ni_vdd_active_na = 300\n")
    with pytest.raises(RunError, match="i_vddp_active_na"):
        printed_figures(log, model.TILT_FIGURES)
    log.write_text("i_tilt_eff_mean_corner_na = 1.2.5\ni_vdd_active_na = 300\ni_vddp_active_na = 700\n")
    with pytest.raises(RunError, match="not a number"):
        printed_figures(log, model.TILT_FIGURES)


def test_included_deck_drops_the_title_and_keeps_the_end(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench title\nv1 a 0 1\n.end\n")
    text = included_deck("Title", "h.spice", "n.spice", deck)
    assert text.splitlines() == ["Title", ".include h.spice", ".include n.spice", "v1 a 0 1", ".end"]
    deck.write_text("* bench title\nv1 a 0 1\n")
    with pytest.raises(RunError, match=".end"):
        included_deck("Title", "h.spice", "n.spice", deck)
