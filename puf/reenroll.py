import argparse
import sys
from pathlib import Path

import numpy as np

from puf.resolve_files import COLUMNS, ROWS, read_cells
from puf.runs import RunError, environment_path, existing, run_deck, run_failure

CORE = "benches/include/drawn_core.spi"
RESET_CORE = "benches/include/reset_core.spi"
RESET_TILT_CORE = "benches/include/reset_tilt_core.spi"
TRAN = "benches/include/drawn_tran.spi"
TRAN_LINE = "tran 5n {$stop_time}"
TRAN_FROM_REST = "tran 5n {$stop_time} 0 10n uic"
RESPONSE_FILE = "cells_corner.txt"
IGNORED_IC = "IC on non-existent node"


# DECKS

def complement_ic(bits):
    """.ic lines that store the complement of bits, a 0/1 sequence in row-major order."""
    bits = np.asarray(bits)
    if bits.shape != (ROWS * COLUMNS,) or not np.isin(bits, (0, 1)).all():
        raise ValueError(f"expected {ROWS * COLUMNS} bits of 0 or 1")
    lines = ["* complement of the fresh response, every cell at full swing"]
    for index, bit in enumerate(bits):
        row, column = divmod(index, COLUMNS)
        node = f"xarr.xr{row}_xc{column}"
        q, qb = ("0", "{vdd}") if bit else ("{vdd}", "0")
        lines.append(f".ic v({node}_q)={q} v({node}_qb)={qb}")
    return "\n".join(lines) + "\n"


def deck(title, header, netlist, core, tran, initial=None):
    lines = [title, f".include {header}", f".include {netlist}", f".include {core}"]
    if initial:
        lines.append(f".include {initial}")
    lines += [f".include {tran}", ".end", ""]
    return "\n".join(lines)


def from_rest(control):
    """The uniqueness control section with its transient started from rest (uic).

    The operating point at t = 0 needs gmin stepping on the extracted array. From
    rest, with steps of up to 10 ns, a fresh enrollment at ss took 54 s of CPU
    against 128 s, with the same 256 decisions. eq empties every cell whatever
    the start, and under uic the complement run's .ic still sets Q and QB at t = 0.
    """
    lines = control.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.strip() == TRAN_LINE]
    if len(found) != 1:
        raise ValueError(f"expected the line '{TRAN_LINE}' once in the control section, found it {len(found)} times")
    lines[found[0]] = lines[found[0]].replace(TRAN_LINE, TRAN_FROM_REST)
    return "".join(lines)


def ignored_initial_state(label, folder):
    """A message when ngspice dropped an .ic, which it only warns about, else None."""
    for line in (Path(folder) / "run.log").read_text(errors="replace").splitlines():
        if IGNORED_IC in line:
            return f"{label}: ngspice ignored an initial condition: '{line.strip()}'"
    return None


def response(folder, label):
    failure = run_failure(label, folder, run_deck(folder)) or ignored_initial_state(label, folder)
    if failure:
        raise RunError(failure)
    return read_cells(folder / RESPONSE_FILE)


def differing(fresh, again):
    fresh, again = np.asarray(fresh), np.asarray(again)
    if fresh.shape != again.shape:
        raise ValueError("responses of different lengths")
    return int(np.count_nonzero(fresh != again))


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="reenroll")
    parser.add_argument("--core", default=CORE)
    parser.add_argument("--reset-core", default=RESET_CORE)
    parser.add_argument("--reset-tilt-core", default=RESET_TILT_CORE)
    parser.add_argument("--tran", default=TRAN)
    arguments = parser.parse_args(argv)
    try:
        work = environment_path("SIGNOFF_DIR")
        header = existing(environment_path("SIGNOFF_HEADER"), "SIGNOFF_HEADER")
        netlist = existing(environment_path("SIGNOFF_NETLIST"), "SIGNOFF_NETLIST")
        core = existing(arguments.core, "resolve core")
        reset_core = existing(arguments.reset_core, "reset core")
        reset_tilt_core = existing(arguments.reset_tilt_core, "tilt reset core")
        control = existing(arguments.tran, "control section")
        tran = work / "tran_from_rest.spi"
        tran.write_text(from_rest(control.read_text()))

        fresh_folder = work / "fresh"
        fresh_folder.mkdir(parents=True, exist_ok=True)
        (fresh_folder / "deck.sp").write_text(deck("fresh enrollment", header, netlist, core, tran))
        fresh_table = response(fresh_folder, "fresh enrollment")
        fresh = fresh_table.bits

        again_folder = work / "complement"
        again_folder.mkdir(parents=True, exist_ok=True)
        (again_folder / "complement.ic").write_text(complement_ic(fresh))
        (again_folder / "deck.sp").write_text(
            deck("enrollment from the complement", header, netlist, core, tran, again_folder / "complement.ic"))
        again = response(again_folder, "enrollment from the complement").bits

        reset_folder = work / "reset"
        reset_folder.mkdir(parents=True, exist_ok=True)
        (reset_folder / "deck.sp").write_text(
            deck("enrollment after a reset in the ramp", header, netlist, reset_core, tran))
        after_reset = response(reset_folder, "enrollment after a reset in the ramp").bits

        tilt_folder = work / "reset_tilt"
        tilt_folder.mkdir(parents=True, exist_ok=True)
        (tilt_folder / "deck.sp").write_text(
            deck("normal enrollment after a reset in a tilt precharge", header, netlist, reset_tilt_core, tran))
        after_tilt = response(tilt_folder, "normal enrollment after a reset in a tilt precharge").bits
    except (RunError, ValueError) as error:
        print(f"reenroll: {error}", file=sys.stderr)
        return 1

    # The mean split shows that the seed reaches the cells, where the count alone may not.
    print(f"reenroll_errors = {differing(fresh, again)}")
    print(f"reset_errors = {differing(fresh, after_reset)}")
    print(f"reset_tilt_errors = {differing(fresh, after_tilt)}")
    print(f"fresh_split_mv = {1e3 * float(np.mean(np.abs(fresh_table.split_pre))):.6g}")
    return 0
