import argparse
import sys
from pathlib import Path

from puf.resolve import format_figures, resolve_results
from puf.resolve_files import write_cell_figures
from puf.runs import RunError, environment_path, existing, included_deck, run_deck, run_failure
from puf.screening import ScreeningError, read_die

ROOT = Path(__file__).resolve().parents[1]
RESOLVE = "benches/resolve.sp"
CORE = "benches/include/resolve_core.spi"
TILTS = "benches/include/screening_tran.spi"
TILT_OUTPUTS = ("tilt_one.txt", "tilt_zero.txt", "sunk_one.txt", "sunk_zero.txt", "tilt.txt")
RESOLVE_OUTPUTS = ("cells_corner.txt", "cells_ref.txt", "bisect.txt", "noise*.txt", "wave_*.txt",
                   "loop.txt", "timing.txt", "cell_figures.txt")


# DECKS
# Both decks hold the resolve bench's circuit in the same order, so one seed is one die:
# the resolve deck gives the normal enrollment at the corner, the brackets and the noise,
# the tilt deck the two tilt enrollments at the reference conditions.

def resolve_deck(header, netlist, resolve=RESOLVE):
    return included_deck("Screening, resolve of the die", header, netlist, ROOT / resolve)


def tilt_deck(header, netlist, core=CORE, tilts=TILTS):
    return "\n".join(["Screening, tilt enrollments of the die", f".include {header}", f".include {netlist}",
                      f".include {ROOT / core}", f".include {ROOT / tilts}", ".end", ""])


def read_sunk(path):
    """sunk_*.txt: one line 'i_sunk_a VALUE'."""
    path = Path(path)
    try:
        fields = path.read_text().split()
    except OSError as error:
        raise RunError(f"{path}: cannot be read ({error.strerror or error})") from None
    if len(fields) != 2 or fields[0] != "i_sunk_a":
        raise RunError(f"{path}: expected 'i_sunk_a VALUE'")
    try:
        value = float(fields[1])
    except ValueError:
        raise RunError(f"{path}: '{fields[1]}' is not a number") from None
    if not 0 < value < 1e-6:
        raise RunError(f"{path}: a sunk current of {value:.3g} A is not a weak-inversion tilt")
    return value


def tilt_current(folder):
    """I_TILT_eff of the die in bracket units: half the mean current sunk from one node."""
    sunk = [read_sunk(Path(folder) / f"sunk_{name}.txt") for name in ("one", "zero")]
    return sum(sunk) / len(sunk) / 2


def run(folder, text, label):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    failure = run_failure(label, folder, run_deck(folder))
    if failure:
        raise RunError(failure)


def clear(folder, patterns):
    for pattern in patterns:
        for stale in Path(folder).glob(pattern):
            stale.unlink()


# FIGURES

def die_figures(die, resolve_figures):
    kept = ~die.masked
    return {
        "i_tilt_eff_na": 1e9 * die.i_tilt_eff,
        "kept_cells": die.kept,
        "mask_size": die.masked_count,
        "bracketed_below": die.bracketed_below,
        "bracketed_straddling": die.straddling,
        "masked_above": int(die.masked_above.size),
        "kept_below": int(die.kept_below.size),
        "kept_normal_differs": die.flips_kept,
        "kept_ones_pct": 100 * die.kept_ones / max(int(kept.sum()), 1),
        "noise_kept": die.noise_kept,
        "flip_pct": resolve_figures["flip_pct"],
    }


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="screening")
    parser.parse_args(argv)
    try:
        work = environment_path("SIGNOFF_DIR")
        header = existing(environment_path("SIGNOFF_HEADER"), "SIGNOFF_HEADER")
        netlist = existing(environment_path("SIGNOFF_NETLIST"), "SIGNOFF_NETLIST")
        existing(environment_path("SPICE_USERINIT_DIR") / ".spiceinit", "ngspice start-up file")

        resolve_folder = work / "resolve"
        clear(resolve_folder, RESOLVE_OUTPUTS)
        run(resolve_folder, resolve_deck(header, netlist), "resolve of the die")
        figures, cells = resolve_results(resolve_folder)
        write_cell_figures(resolve_folder / "cell_figures.txt", cells)

        tilt_folder = work / "tilts"
        clear(tilt_folder, TILT_OUTPUTS)
        run(tilt_folder, tilt_deck(header, netlist), "tilt enrollments of the die")

        # The die's own folder holds every file that the screening record reads.
        die_folder = work / "die"
        die_folder.mkdir(parents=True, exist_ok=True)
        for name in ("cells_corner.txt", "cells_ref.txt", "cell_figures.txt"):
            (die_folder / name).write_text((resolve_folder / name).read_text())
        for name in ("tilt_one.txt", "tilt_zero.txt"):
            (die_folder / name).write_text((tilt_folder / name).read_text())
        (die_folder / "tilt.txt").write_text(f"i_tilt_eff_a {tilt_current(tilt_folder):.6g}\n")
        die = read_die(die_folder)
    except (RunError, ScreeningError, ValueError, OSError) as error:
        print(f"screening: {error}", file=sys.stderr)
        return 1

    print(format_figures(die_figures(die, figures)))
    return 0
