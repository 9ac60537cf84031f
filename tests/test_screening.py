import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from puf import screening
from puf.resolve_files import CELLS, CellFigures, CellTable, ResolveFileError

CASES = Path(__file__).resolve().parent / "cases" / "screening"
RECORD = CASES / "record"
NANO = 1e-9


# DIES IN MEMORY

def table(bits):
    final = np.where(np.asarray(bits) > 0, 0.9, -0.9)
    return CellTable(split_pre=0.1 * final, final=final)


def die(corner=None, reference=None, one=None, zero=None, low=None, high=None, probability=None, tilt=1.0 * NANO):
    """A die whose every cell reads 1, bracketed above 2.4 nA, unless given otherwise."""
    ones = np.ones(CELLS, dtype=int)
    corner = ones if corner is None else corner
    figures = CellFigures(response=np.asarray(corner, dtype=float),
                          low=np.full(CELLS, 2.4 * NANO) if low is None else low,
                          high=np.full(CELLS, np.inf) if high is None else high,
                          sigma=np.full(CELLS, 0.3 * NANO),
                          flip_probability=np.full(CELLS, 1e-4) if probability is None else probability)
    return screening.screen_die(table(corner), table(ones if reference is None else reference),
                                figures, table(ones if one is None else one), table(ones if zero is None else zero),
                                tilt, name="die")


def test_mask_and_reference_bits():
    one = np.ones(CELLS, dtype=int)
    zero = np.ones(CELLS, dtype=int)
    one[:4] = 0
    zero[[0, 1, 8, 9]] = 0
    # cells 0, 1 read 0 under both tilts, 2, 3 read 0 only toward 1, 8, 9 read 0 only toward 0
    result = die(corner=one, one=one, zero=zero)
    assert np.nonzero(result.masked)[0].tolist() == [2, 3, 8, 9]
    assert result.kept == 252
    assert result.reference[[0, 1]].tolist() == [0, 0]
    assert result.reference[[2, 3, 8, 9]].tolist() == [0, 0, 0, 0]
    assert result.kept_ones == 250
    assert result.against_tilt == 2


def test_swapped_tilt_files_are_seen():
    one = np.ones(CELLS, dtype=int)
    zero = np.ones(CELLS, dtype=int)
    zero[:5] = 0
    forward = die(one=one, zero=zero)
    backward = die(one=zero, zero=one)
    assert forward.against_tilt == 0
    assert backward.against_tilt == 5
    assert np.array_equal(forward.masked, backward.masked)


def test_flips_against_r_and_against_the_reference_enrollment():
    corner = np.ones(CELLS, dtype=int)
    reference = np.ones(CELLS, dtype=int)
    one = np.ones(CELLS, dtype=int)
    zero = np.ones(CELLS, dtype=int)
    zero[100:110] = 0            # masked
    corner[[100, 101]] = 0       # masked, corner against reference
    corner[[5, 6, 7]] = 0        # kept, against R and reference
    reference[10] = 0            # kept, the reference enrollment against R
    corner[11] = 0               # kept, against R only
    reference[11] = 0
    result = die(corner=corner, reference=reference, one=one, zero=zero)
    assert result.flips_kept == 4
    assert np.nonzero(result.differs_from_r)[0].tolist() == [5, 6, 7, 11]
    assert result.flips_kept_reference == 4
    assert result.flips_all == 6


def test_noise_of_kept_cells_only():
    probability = np.full(CELLS, 1e-4)
    probability[:10] = 0.5       # masked below
    probability[20] = 0.1
    zero = np.ones(CELLS, dtype=int)
    zero[:10] = 0
    result = die(zero=zero, probability=probability)
    assert result.noise_kept == pytest.approx(0.1 + 245 * 1e-4, rel=1e-12)
    assert result.noise_kept_spread == pytest.approx(math.sqrt(0.09 + 245 * 1e-4 * (1 - 1e-4)), rel=1e-12)


def test_brackets_at_the_tilt_edges():
    low = np.full(CELLS, 2.4 * NANO)
    high = np.full(CELLS, np.inf)
    low[0], high[0] = 0.6 * NANO, 1.2 * NANO    # HIGH = I_TILT_eff: below
    low[1], high[1] = 1.2 * NANO, 2.4 * NANO    # LOW = I_TILT_eff: above
    low[2], high[2] = 0.6 * NANO, 2.4 * NANO    # straddling
    low[3], high[3] = 0.0, 0.3 * NANO           # below
    result = die(low=low, high=high, tilt=1.2 * NANO)
    assert result.bracketed_below == 2
    assert result.straddling == 1
    assert result.unbounded_straddling == 0
    assert result.kept_below.tolist() == [0, 3]
    assert result.masked_above.size == 0


def test_tilt_above_the_top_step_straddles_unbounded_cells():
    result = die(tilt=3.0 * NANO)
    assert result.bracketed_below == 0
    assert result.straddling == CELLS
    assert result.unbounded_straddling == CELLS


def test_masked_cells_with_brackets_above():
    low = np.full(CELLS, 2.4 * NANO)
    high = np.full(CELLS, np.inf)
    low[:3], high[:3] = 0.3 * NANO, 0.6 * NANO
    zero = np.ones(CELLS, dtype=int)
    zero[[0, 1, 2, 40, 200]] = 0
    result = die(zero=zero, low=low, high=high)
    assert result.masked_count == 5
    assert result.bracketed_below == 3
    assert result.masked_above.tolist() == [40, 200]
    assert result.kept_below.size == 0


def test_figures_of_another_run_fail():
    corner = np.ones(CELLS, dtype=int)
    figures = CellFigures(response=np.ones(CELLS), low=np.full(CELLS, 2.4 * NANO), high=np.full(CELLS, np.inf),
                          sigma=np.full(CELLS, 0.3 * NANO), flip_probability=np.full(CELLS, 1e-4))
    corner[17] = 0
    with pytest.raises(screening.ScreeningError, match=r"\(1, 1\)"):
        screening.screen_die(table(corner), table(corner), figures, table(corner), table(corner), NANO)


@pytest.mark.parametrize("tilt", [0.0, -NANO, math.nan, math.inf, True, "1e-9"])
def test_garbled_tilt_current_fails(tilt):
    with pytest.raises(screening.ScreeningError):
        die(tilt=tilt)


# CORNERS IN MEMORY

def masked_die(count, probability, flipped=0, tilt=NANO):
    zero = np.ones(CELLS, dtype=int)
    zero[:count] = 0
    corner = np.ones(CELLS, dtype=int)
    corner[CELLS - flipped:] = 0
    return die(corner=corner, zero=zero, probability=np.full(CELLS, probability), tilt=tilt)


def test_corner_rate_pools_its_dies():
    corner = screening.pool_corner("tt", [masked_die(6, 1e-3, flipped=2), masked_die(16, 2e-3)])
    assert corner.kept_cells == 250 + 240
    assert corner.flips_kept == 2
    assert corner.error_rate == pytest.approx((2 + 250 * 1e-3 + 240 * 2e-3) / 490, rel=1e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_corner_and_noisiest_die_in_both_orders(order):
    quiet = screening.pool_corner("ss", [masked_die(6, 1e-4), masked_die(8, 2e-4)])
    loud = screening.pool_corner("ff", [masked_die(6, 1e-4, flipped=1), masked_die(8, 3e-4)])
    corners = [quiet, loud] if order == 0 else [loud, quiet]
    assert screening.worst_corner(corners).corner == "ff"
    dies = [masked_die(6, 1e-4), masked_die(8, 3e-4)]
    corner = screening.pool_corner("ff", dies if order == 0 else dies[::-1])
    assert corner.noise_worst.noise_kept == pytest.approx(248 * 3e-4)
    assert corner.masked_least == 6 and corner.masked_most == 8


@pytest.mark.parametrize("order", [0, 1])
def test_tilt_range_of_a_corner_in_both_orders(order):
    dies = [masked_die(6, 1e-4), masked_die(6, 1e-4, tilt=1.2 * NANO)]
    corner = screening.pool_corner("tt", dies if order == 0 else dies[::-1])
    assert (corner.i_tilt_least, corner.i_tilt_most) == (NANO, 1.2 * NANO)


def test_a_die_with_every_cell_masked_fails():
    with pytest.raises(screening.ScreeningError, match="every cell is masked"):
        screening.pool_corner("tt", [masked_die(CELLS, 1e-4)])


# TILT FILE

def test_tilt_file():
    assert screening.read_tilt(CASES / "tilt" / "good.txt") == 1.2e-9


@pytest.mark.parametrize("name", ["doubled", "missing", "garbled", "misnamed", "negative", "absent"])
def test_broken_tilt_file_fails(name):
    with pytest.raises(screening.ScreeningError, match=f"{name}.txt"):
        screening.read_tilt(CASES / "tilt" / f"{name}.txt")


# RECORD

def small_record():
    return screening.read_record(RECORD, corners=("tt", "ss"), seeds=2)


def test_dies_of_the_record():
    tt, ss = small_record()
    figures = [(die.name, die.kept, die.masked_count, die.flips_kept, die.flips_kept_reference, die.flips_all,
                die.bracketed_below, die.straddling, die.masked_above.tolist(), die.kept_below.tolist(),
                die.against_tilt, die.kept_ones) for die in tt.dies + ss.dies]
    assert figures == [
        ("tt seed 1", 249, 7, 3, 3, 4, 7, 1, [16], [21], 0, 187),
        ("tt seed 2", 236, 20, 0, 0, 0, 20, 0, [], [], 0, 177),
        ("ss seed 1", 250, 6, 0, 0, 1, 6, 1, [], [], 1, 187),
        ("ss seed 2", 252, 4, 1, 1, 1, 4, 0, [], [], 0, 189),
    ]
    assert [die.noise_kept for die in tt.dies + ss.dies] == pytest.approx([0.1747, 0.0472, 0.0449, 0.0252])
    assert (tt.i_tilt_least, tt.i_tilt_most, ss.i_tilt_least, ss.i_tilt_most) == (1.0e-9, 1.0e-9, 1.5e-9, 1.5e-9)


def test_corners_of_the_record():
    tt, ss = small_record()
    assert (tt.kept_least, tt.kept_mean, tt.masked_least, tt.masked_most) == (236, 242.5, 7, 20)
    assert (tt.flips_kept, tt.kept_cells, tt.flips_all, tt.all_cells) == (3, 485, 4, 512)
    assert tt.noise_worst.name == "tt seed 1"
    assert tt.error_rate == pytest.approx((3 + 0.1747 + 0.0472) / 485, rel=1e-12)
    assert ss.error_rate == pytest.approx((1 + 0.0449 + 0.0252) / 502, rel=1e-12)
    assert screening.ones_fraction([tt, ss]) == pytest.approx(740 / 987)
    assert screening.kept_least([tt, ss]) == 236


@pytest.mark.parametrize("corners", [("tt", "ss"), ("ss", "tt")])
def test_worst_corner_of_the_record_in_both_orders(corners):
    pooled = screening.read_record(RECORD, corners=corners, seeds=2)
    assert screening.worst_corner(pooled).corner == "tt"


def test_missing_corner_fails():
    with pytest.raises(screening.ScreeningError, match="corner ff"):
        screening.read_record(RECORD, corners=("tt", "ss", "ff"), seeds=2)


def test_incomplete_corner_fails():
    with pytest.raises(screening.ScreeningError, match="tt is incomplete, no seed_3"):
        screening.read_record(RECORD, corners=("tt",), seeds=3)


def test_extra_seed_fails():
    with pytest.raises(screening.ScreeningError, match="seed_2 beyond seed_1"):
        screening.read_record(RECORD, corners=("tt",), seeds=1)


def test_missing_file_fails():
    with pytest.raises(screening.ScreeningError, match="seed_1: no tilt_zero.txt"):
        screening.read_record(CASES / "record_missing", corners=("tt",), seeds=1)


def test_garbled_line_fails():
    with pytest.raises(ResolveFileError, match=r"cells_ref.txt:41: '0.9q' is not a number"):
        screening.read_record(CASES / "record_garbled", corners=("tt",), seeds=1)


def test_files_of_two_dies_fail(tmp_path):
    shutil.copytree(RECORD, tmp_path / "record")
    shutil.copy(RECORD / "tt" / "seed_1" / "cell_figures.txt", tmp_path / "record" / "tt" / "seed_2")
    with pytest.raises(screening.ScreeningError, match="tt seed 2: cell_figures.txt and the corner"):
        screening.read_record(tmp_path / "record", corners=("tt",), seeds=2)


def test_absent_record_fails(tmp_path):
    with pytest.raises(screening.ScreeningError, match="no such record"):
        screening.read_record(tmp_path / "absent")
