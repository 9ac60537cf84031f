import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "benches" / "include"
spec = importlib.util.spec_from_file_location("make_model_blocks", ROOT / "scripts" / "make_model_blocks.py")
blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(blocks)


def instances(text, subcircuit=None):
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and (subcircuit is None or fields[-1] == subcircuit):
            found.append(fields)
    return found


def test_committed_fragments_are_up_to_date():
    assert (INCLUDE / "model_blocks.spi").read_text() == blocks.blocks(blocks.MACRO.read_text())
    assert (INCLUDE / "macro_probes.spi").read_text() == blocks.macro_probes(blocks.PROBES.read_text())
    assert (INCLUDE / "macro_steps.spi").read_text() == blocks.macro_steps(blocks.STEPS.read_text(),
                                                                           blocks.BLOCK_TRAN.read_text())


def test_row_variant_holds_one_row_on_the_first_word_line():
    text = blocks.blocks(blocks.MACRO.read_text())
    row, bare = text.split(".subckt puf_macro_bare")
    rows = instances(row, "puf_row")
    assert len(rows) == 1 and rows[0][4] == "wl0"
    assert instances(bare, "puf_row") == [] and instances(text, "puf_array") == []
    assert len(instances(row, "puf_array_wires")) == 1 and len(instances(bare, "puf_array_wires")) == 1
    macro_pins = blocks.MACRO.read_text().splitlines()[0].split()[2:]
    for line in text.splitlines():
        if line.startswith(".subckt"):
            assert line.split()[2:] == macro_pins


def test_macro_without_its_array_fails():
    text = blocks.MACRO.read_text().replace(" puf_array\n", " puf_other\n")
    with pytest.raises(blocks.BlockError):
        blocks.blocks(text)


def test_macro_steps_sample_four_cells_and_write_the_supply():
    text = blocks.macro_steps(blocks.STEPS.read_text(), blocks.BLOCK_TRAN.read_text())
    assert "while k le 4\n" in text and "while k le 8" not in text
    transient = text.index("tran 5n {$stop_time} 0 10n uic")
    assert text.index("wrdata supply.txt drawn") > transient
    assert "i(vdd)" in text[:transient]
    assert not re.search(r"\bxr(\d+|\{\$\w+\})\.xc", text)
    assert not re.search(r"\bv\((vddc|ftg|pch)\)", text)


def test_steps_without_their_corner_transient_fail():
    text = blocks.STEPS.read_text().replace("tran 5n {$stop_time} 0 10n uic", "tran 5n {$stop_time}")
    with pytest.raises(blocks.BlockError):
        blocks.macro_steps(text, blocks.BLOCK_TRAN.read_text())


def kit_devices_after_macro(text, macro):
    devices = None
    for fields in instances(text):
        if fields[0] == macro:
            devices = []
            continue
        name = [field for field in fields if "=" not in field][-1]
        if devices is not None and name.startswith("sky130_"):
            devices.append(name)
    if devices is None:
        raise AssertionError(f"no {macro} instance")
    return devices


def test_model_bench_draws_the_readout_bench_die():
    # ngspice draws mismatch in netlist order. The macro comes first in both benches, and the
    # kit devices after it must match the readout bench's, where the sequencer's buffers sit
    # inside its driver.
    readout = (ROOT / "benches" / "readout.sp").read_text()
    driver = (INCLUDE / "puf_seq_cosim.spi").read_text()
    expanded = readout.replace("xseq ", "\n".join(" ".join(fields) for fields in instances(driver)) + "\nxskip ")
    model_deck = "xm macro\n" + (INCLUDE / "model_circuit.spi").read_text()
    assert kit_devices_after_macro(model_deck, "xm") == kit_devices_after_macro(expanded, "xm")
    assert len(kit_devices_after_macro(model_deck, "xm")) == 31
