"""ngspice draws each device's mismatch in netlist order, so the array must come ahead of
every other device in every deck; otherwise a periphery change moves every cell's draw."""
import re
from pathlib import Path

import pytest

from puf import model, reenroll, uniqueness

ROOT = Path(__file__).resolve().parents[1]
ARRAYS = {"puf_row", "puf_array", "puf_macro", "puf_macro_row", "puf_macro_bare", "puf_cell"}
PASSIVE = {"puf_array_wires", "puf_periphery_wires", "puf_sense_wires"}
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)
HEADER, NETLIST = "SIGNOFF_HEADER_FILE", "SIGNOFF_NETLIST_FILE"


def elements(text):
    """Lines of SPICE text with continuation lines joined; comments, control sections and
    subcircuit definitions dropped."""
    joined = []
    skipping = None
    for line in text.splitlines():
        word = line.strip().lower()
        if skipping is None and word.startswith(".control"):
            skipping = ".endc"
        elif skipping is None and word.startswith(".subckt"):
            skipping = ".ends"
        elif skipping and word.startswith(skipping):
            skipping = None
        elif skipping or not word or word.startswith("*"):
            continue
        elif word.startswith("+") and joined:
            joined[-1] += " " + line.strip()[1:]
        else:
            joined.append(line.strip())
    return joined


def flattened(text, seen=(), folder=ROOT):
    """Elements in netlist order, each project include expanded where it stands. A path is
    taken from the project root, as signoff runs, or else from the including file's folder."""
    out = []
    for element in elements(text):
        match = INCLUDE.match(element)
        if match:
            name = match.group(1).strip('"')
            if name in (HEADER, NETLIST):
                continue
            path = ROOT / name
            if not path.is_file():
                path = folder / name
            if not path.is_file():
                raise FileNotFoundError(f"included file {name} does not exist")
            if path in seen:
                raise ValueError(f"{name} includes itself")
            if path.suffix == ".spice" and path.parent.name == "cells":
                continue            # subcircuit definitions, no instances
            out += flattened(path.read_text(), seen + (path,), path.parent)
        elif not element.startswith("."):
            out.append(element)
    return out


def instance_name(element):
    words = element.split()
    return words[-1].lower() if words[0].lower().startswith("x") else None


def first_device(flat):
    """The first element that can carry a mismatch draw: a kit device or subcircuit instance."""
    for element in flat:
        kind = element[0].lower()
        if kind == "m" or (kind == "x" and instance_name(element) not in PASSIVE):
            return element
    return None


def has_array(flat):
    return any(instance_name(element) in ARRAYS for element in flat)


def assert_array_first(label, text, title=True, folder=ROOT):
    if title:
        text = text.split("\n", 1)[1] if "\n" in text else ""
    flat = flattened(text, folder=folder)
    if not has_array(flat):
        return
    first = first_device(flat)
    assert instance_name(first) in ARRAYS, f"{label}: '{first[:60]}' comes before the array"


# FIXED DECKS AND INCLUDES

DECKS = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches" / "include").glob("*.spi"))


@pytest.mark.parametrize("path", DECKS, ids=lambda path: path.name)
def test_array_comes_first(path):
    assert_array_first(path.name, path.read_text(), title=path.suffix == ".sp", folder=path.parent)


def test_macro_puts_its_array_first():
    text = (ROOT / "cells" / "puf_macro.spice").read_text()
    body = text.split(".subckt", 1)[1].split("\n", 1)[1].rsplit(".ends", 1)[0]
    body = [element for element in elements(body) if not element.startswith(".")]
    assert instance_name(first_device(body)) == "puf_array"


# DECKS THAT THE COMMAND BENCHES WRITE

@pytest.mark.parametrize("kind", sorted(model.RUNS))
def test_model_bench_decks(kind):
    assert_array_first(f"model {kind}", model.deck(kind, HEADER, NETLIST))


def test_uniqueness_deck():
    deck = uniqueness.seed_deck(101, HEADER, NETLIST, uniqueness.CORE, uniqueness.TRAN)
    assert_array_first("uniqueness", deck)


@pytest.mark.parametrize("core", [reenroll.CORE, reenroll.RESET_CORE, reenroll.RESET_TILT_CORE])
def test_reenroll_decks(core):
    assert_array_first(f"reenroll {core}", reenroll.deck("run", HEADER, NETLIST, core, reenroll.TRAN))


# THE CHECK ITSELF

def test_a_buffer_ahead_of_the_rows_is_caught():
    text = "\n".join(["* deck", "vdd vdd 0 1.8", "xb a 0 0 vdd vdd b sky130_fd_sc_hd__buf_2",
                      "xr0 p f c w b0 b1 vdd 0 puf_row"])
    with pytest.raises(AssertionError, match="sky130_fd_sc_hd__buf_2|comes before"):
        assert_array_first("planted", text)


def test_sources_and_wire_loads_may_come_first():
    text = "\n".join(["* deck", "vdd vdd 0 1.8", "iref a 0 1u", "xwa a 0 puf_array_wires",
                      "xm a b c puf_macro", "xb a 0 0 vdd vdd b sky130_fd_sc_hd__buf_2"])
    assert_array_first("sources first", text)


def test_a_continued_instance_is_read_whole():
    text = "\n".join(["xm a b", "+ c d puf_macro", "xb a 0 0 vdd vdd b sky130_fd_sc_hd__buf_2"])
    assert instance_name(first_device(flattened(text))) == "puf_macro"


def test_a_missing_include_fails():
    with pytest.raises(FileNotFoundError):
        flattened(".include benches/include/no_such_file.spi")


def test_a_subcircuit_definition_is_not_an_instance():
    text = "\n".join([".subckt drv a b", "xb a 0 0 b b y sky130_fd_sc_hd__buf_2", ".ends",
                      "xm a b puf_macro", "xd a b drv"])
    assert instance_name(first_device(flattened(text))) == "puf_macro"
