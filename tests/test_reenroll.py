from pathlib import Path

import numpy as np
import pytest

from puf.reenroll import complement_ic, deck, differing, from_rest, ignored_initial_state

ROOT = Path(__file__).resolve().parent.parent


def test_complement_stores_the_opposite_bit():
    bits = np.zeros(256, dtype=int)
    bits[17] = 1
    lines = complement_ic(bits).splitlines()[1:]
    assert len(lines) == 256
    assert lines[0] == ".ic v(xarr.xr0_xc0_q)={vdd} v(xarr.xr0_xc0_qb)=0"
    assert lines[17] == ".ic v(xarr.xr1_xc1_q)=0 v(xarr.xr1_xc1_qb)={vdd}"


@pytest.mark.parametrize("bad", [np.zeros(255, dtype=int), np.full(256, 2), np.full(256, 0.5)])
def test_complement_refuses_bad_bits(bad):
    with pytest.raises(ValueError):
        complement_ic(bad)


def test_differing_counts_both_directions():
    fresh = np.array([1, 0, 1, 1, 0])
    again = np.array([0, 0, 1, 0, 1])
    assert differing(fresh, again) == 3
    assert differing(again, fresh) == 3
    assert differing(fresh, fresh) == 0


def test_differing_refuses_unequal_lengths():
    with pytest.raises(ValueError):
        differing([1, 0], [1, 0, 1])


def test_deck_includes_initial_state_before_the_control():
    text = deck("t", "h.spice", "n.spice", "core.spi", "tran.spi", "c.ic").splitlines()
    assert text.index(".include c.ic") < text.index(".include tran.spi")
    assert ".include c.ic" not in deck("t", "h.spice", "n.spice", "core.spi", "tran.spi")


def test_dropped_initial_condition_fails(tmp_path):
    (tmp_path / "run.log").write_text("Warning : IC on non-existent node - xarr.xr0_xc0_q, ignored\n")
    assert "xarr.xr0_xc0_q" in ignored_initial_state("complement", tmp_path)
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    assert ignored_initial_state("complement", tmp_path) is None


def test_from_rest_starts_the_shared_transient_with_uic():
    control = (ROOT / "benches" / "include" / "drawn_tran.spi").read_text()
    text = from_rest(control)
    assert text.count("tran 5n {$stop_time} 0 10n uic\n") == 1
    assert text.replace("tran 5n {$stop_time} 0 10n uic\n", "tran 5n {$stop_time}\n") == control


@pytest.mark.parametrize("control", ["resume\n", "tran 5n {$stop_time}\ntran 5n {$stop_time}\n",
                                     "tran 5n {$stop_time} 0 10n uic\n"])
def test_from_rest_needs_the_transient_line_once(control):
    with pytest.raises(ValueError, match="once"):
        from_rest(control)
