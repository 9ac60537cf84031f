from pathlib import Path

from puf import metrics
from puf.resolve import cell_results, noise_figures
from puf.resolve_files import DRAWN_NODE, read_timing
from puf.runs import RunError, run_deck, run_failure

INCLUDE = Path(__file__).resolve().parents[1] / "benches" / "include"
CORE = INCLUDE / "drawn_core.spi"
PROBES = INCLUDE / "drawn_probes.spi"
STEPS = INCLUDE / "drawn_steps.spi"
TITLE = "* Per-cell resolve on the drawn array: corner transient, offset bisection and noise"
DECK = "deck.sp"

# Files of an earlier run that a failed one must not leave behind
OUTPUTS = ("cells_corner.txt", "bisect.txt", "noise*.txt", "timing.txt", "wave_*.txt")


# DECK

def deck_text(header, netlist):
    """The whole deck for one corner and seed, from the corner header and the netlist with the extracted array."""
    lines = [TITLE, f".include {header}", f".include {netlist}", f".include {CORE}", f".include {PROBES}",
             f".include {STEPS}", ".end", ""]
    return "\n".join(lines)


# RESULTS

def drawn_results(folder):
    """Figures of a run of deck_text in folder, and the figures of every cell (CellFigures).

    The figures are noise_flip_pct, the median and largest noise sigma in pA, the share of
    noise_flip_pct from cells that no step reversed, and the fraction of ones.
    """
    folder = Path(folder)
    read_timing(folder / "timing.txt")
    corner, brackets, cells = cell_results(folder, DRAWN_NODE)
    figures = {"ones_pct": 100 * metrics.ones_fraction(corner.bits), **noise_figures(brackets, cells)}
    return figures, cells


def resolve_drawn(folder, header, netlist, label="drawn resolve"):
    """Write and run the deck in folder and return drawn_results; RunError if ngspice fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for pattern in OUTPUTS:
        for stale in folder.glob(pattern):
            stale.unlink()
    (folder / DECK).write_text(deck_text(header, netlist))
    failure = run_failure(label, folder, run_deck(folder))
    if failure:
        raise RunError(failure)
    return drawn_results(folder)
