import argparse
import sys
from pathlib import Path

from puf import metrics
from puf.runs import RunError, environment_path, existing, run_responses

SEEDS = tuple(range(101, 109))
CORE = "benches/include/resolve_core.spi"
TRAN = "benches/include/resolve_tran.spi"
RESPONSE_FILE = "cells_corner.txt"


UniquenessError = RunError


# DECKS

def seed_deck(seed, header, netlist, core, tran):
    # ngspice keeps the first '.option seed' of a deck and only warns about the
    # others, so the seed must come ahead of the header, which sets its own.
    # A later .param wins, so the mismatch switch goes after the header.
    return "\n".join([
        f"resolve at mismatch seed {seed}",
        f".option seed={seed}",
        f".include {header}",
        ".param MC_MM_SWITCH=1",
        f".include {netlist}",
        f".include {core}",
        f".include {tran}",
        ".end",
        "",
    ])


# RUNS

def run_seeds(work, header, netlist, core, tran, seeds=SEEDS, jobs=None):
    """Simulate every seed in its own folder and return the response bits of each."""
    folders = {}
    for seed in seeds:
        folder = Path(work) / f"seed_{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / RESPONSE_FILE).unlink(missing_ok=True)
        (folder / "deck.sp").write_text(seed_deck(seed, header, netlist, core, tran))
        folders[seed] = folder

    return run_responses(folders, RESPONSE_FILE, jobs, lambda seed: f"seed {seed}")


def uniqueness_figures(responses):
    bits = list(responses.values())
    ones = [100 * metrics.ones_fraction(response) for response in bits]
    return {
        "fhd_pct": 100 * metrics.uniqueness(bits),
        "ones_pct_min": min(ones),
        "ones_pct_max": max(ones),
    }


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="uniqueness")
    parser.add_argument("--core", default=CORE, help="resolve circuit, with sources and no control")
    parser.add_argument("--tran", default=TRAN, help="control section that writes cells_corner.txt")
    parser.add_argument("--jobs", type=int, default=len(SEEDS), help="simulations at once")
    arguments = parser.parse_args(argv)

    try:
        if arguments.jobs < 1:
            raise UniquenessError("--jobs must be at least 1")
        work = environment_path("SIGNOFF_DIR")
        header = existing(environment_path("SIGNOFF_HEADER"), "SIGNOFF_HEADER")
        netlist = existing(environment_path("SIGNOFF_NETLIST"), "SIGNOFF_NETLIST")
        existing(environment_path("SPICE_USERINIT_DIR") / ".spiceinit", "ngspice start-up file")
        core = existing(arguments.core, "resolve core")
        tran = existing(arguments.tran, "control section")
        responses = run_seeds(work, header, netlist, core, tran, jobs=arguments.jobs)
        figures = uniqueness_figures(responses)
    except (UniquenessError, ValueError) as error:
        print(f"uniqueness: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
