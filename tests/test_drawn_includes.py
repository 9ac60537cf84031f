import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from make_drawn_includes import (CIRCUIT, DRAWN_CIRCUIT, DRAWN_TRAN, TRAN, IncludeError,  # noqa: E402
                                 drawn_circuit, drawn_tran, flat_names)

BITLINES = " ".join([f"bl{c}" for c in range(16)] + [f"blb{c}" for c in range(16)])


def rows(count=16, order=None):
    order = order if order is not None else range(count)
    return [f"xr{r} pch ftg vddc wl{r} {BITLINES} vdd 0 puf_row" for r in order]


def circuit(row_lines, wires=True):
    lines = ["* BLOCKS", "xpre clk bl0 vddp 0 puf_blpre"] + row_lines + ["", "* WIRE LOADS"]
    if wires:
        lines += ["xwa pch ftg vddc wl0", "+ bl0 blb0 0 puf_array_wires"]
    lines += ["xwp pch ftg 0 puf_periphery_wires"]
    return "\n".join(lines) + "\n"


# COMMITTED FILES

def test_committed_includes_are_current():
    assert DRAWN_CIRCUIT.read_text() == drawn_circuit(CIRCUIT.read_text())
    assert DRAWN_TRAN.read_text() == drawn_tran(TRAN.read_text())


# CIRCUIT

def test_array_takes_the_rows_place():
    lines = drawn_circuit(circuit(rows())).splitlines()
    arrays = [line for line in lines if line.endswith(" puf_array")]
    wls = " ".join(f"wl{r}" for r in range(16))
    assert arrays == [f"xarr pch ftg vddc {wls} {BITLINES} vdd 0 puf_array"]
    assert lines.index(arrays[0]) == lines.index("xpre clk bl0 vddp 0 puf_blpre") + 1
    elements = [line for line in lines if not line.startswith("*")]
    assert not any("puf_row" in line or "puf_array_wires" in line or line.startswith("+") for line in elements)
    assert "xwp pch ftg 0 puf_periphery_wires" in lines


def test_word_lines_follow_the_rows_order():
    lines = drawn_circuit(circuit(rows(order=range(15, -1, -1)))).splitlines()
    array = next(line for line in lines if line.endswith(" puf_array"))
    assert array.split()[4:20] == [f"wl{r}" for r in range(15, -1, -1)]


def test_fifteen_rows_fail():
    with pytest.raises(IncludeError, match="expected 16 puf_row"):
        drawn_circuit(circuit(rows(15)))


def test_missing_wire_loads_fail():
    with pytest.raises(IncludeError, match="puf_array_wires"):
        drawn_circuit(circuit(rows(), wires=False))


def test_row_on_other_bitlines_fails():
    lines = rows()
    lines[7] = lines[7].replace(" bl3 ", " bl99 ")
    with pytest.raises(IncludeError, match="instance 7"):
        drawn_circuit(circuit(lines))


# CONTROL SECTION

def test_flat_names():
    text = "save v(xr{$r}.xc{$c}.q) v(xr{$r}.xc{$c}.qb)\nlet a = v(xr12.xc3.qb) - v(xr0.xc15.q) + v(xr1.xc2.g)\n"
    assert flat_names(text) == ("save v(xarr.xr{$r}_xc{$c}_q) v(xarr.xr{$r}_xc{$c}_qb)\n"
                                "let a = v(xarr.xr12_xc3_qb) - v(xarr.xr0_xc15_q) + v(xarr.xr1_xc2_g)\n")


def test_no_cell_node_fails():
    with pytest.raises(IncludeError, match="no cell node"):
        flat_names("tran 5n 1u\n")


def test_node_left_in_schematic_form_fails():
    with pytest.raises(IncludeError, match="schematic form"):
        flat_names("v(xr1.xc2.q) v(xr1.xc2.vddc)\n")
