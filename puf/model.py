import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from puf.charges import ChargeError, PHASES, combine, charge, phase_charge, read_supply, read_timing
from puf.model_sim import BENCH as MODEL_BENCH, BenchError, run_bench
from puf.resolve import cell_results
from puf.resolve_files import COLUMNS, ROWS, read_cells, write_cell_figures
from puf.runs import RunError, environment_path, existing, included_deck, printed_figures, run_deck, run_failure

CELLS = ROWS * COLUMNS
ENROLLMENTS = 400          # model enrollments behind its noise-flip figure
NOISE_SEED = 1             # added to the mismatch seed, so every sample draws its own noise
READS = 2                  # read cycles of the block runs

# The macro's pins in the order of puf_macro; the address pins read row 0.
MACRO_PINS = ("clk wake bias_en eq hold_bl hold_blb pch_en step0 step1 step2 step3 step4 step5 step6 step7 foot_on rd_en "
              "a0 a1 a2 a3 standby ibias "
              + " ".join(f"word{bit}" for bit in range(16)) + " vdd 0")


class ModelError(RuntimeError):
    pass


# DECKS
# The block runs hold one schematic row or none behind the macro's own periphery. The
# enrollment holds the whole macro with the extracted array, and its transient is also
# the corner transient of a resolve under the macro, whose bisection and noise give
# each cell's figures. All run precharge and ramp with the clock held, from the
# sources of the resolve bench.

MACRO_NODE = "xm.xarr.xr{row}_xc{column}_{side}"
RUNS = {
    "bare": ("macro periphery with no rows", "puf_macro_bare", READS, ["benches/include/model_tran.spi"]),
    "row": ("macro periphery with one schematic row", "puf_macro_row", READS, ["benches/include/model_tran.spi"]),
    "enrollment": ("enrollment and per-cell resolve of the macro on the extracted array", "puf_macro", 0,
                   ["benches/include/macro_probes.spi", "benches/include/macro_steps.spi"]),
}
TILT_DECK = Path(__file__).resolve().parents[1] / "benches" / "tilt.sp"
TILT_FIGURES = ("i_tilt_eff_mean_corner_na", "i_vdd_active_na", "i_vddp_active_na")
OUTPUTS = ("supply.txt", "phases.txt", "cells_corner.txt", "bisect.txt", "noise*.txt", "timing.txt", "wave_*.txt")


def deck(kind, header, netlist):
    title, subcircuit, reads, control = RUNS[kind]
    lines = [
        f"Model bench, {title}",
        f".include {header}",
        f".include {netlist}",
        ".include benches/include/puf_timing.spi",
        ".include benches/include/resolve_controls.spi",
        ".include cells/puf_row.spice",
        ".include cells/puf_macro.spice",
        ".include benches/include/model_blocks.spi",
        ".include benches/include/wire_loads.spi",
        f".param read_cycles = {reads}",
        "* The macro comes first, so that ngspice draws its mismatch before any bench device's.",
        f"xm {MACRO_PINS} {subcircuit}",
        ".include benches/include/model_circuit.spi",
        "* KLU, since the sparse solver took four times as long on the extracted array;",
        "* the noise runs switch to the sparse solver themselves.",
        ".options klu trtol=3",
    ]
    if reads:
        lines += ["* The block runs end in standby, whose leakage the default GMIN of 1 pS across",
                  "* every junction would swamp, so it is lowered with abstol as in the standby bench.",
                  ".options gmin=1e-15 abstol=1e-15"]
    lines += [f".include {path}" for path in control] + [".end", ""]
    return "\n".join(lines)


def transistor_run(work, kind, header, netlist):
    folder = Path(work) / kind
    folder.mkdir(parents=True, exist_ok=True)
    for pattern in OUTPUTS:
        for stale in folder.glob(pattern):
            stale.unlink()
    (folder / "deck.sp").write_text(deck(kind, header, netlist))
    failure = run_failure(RUNS[kind][0], folder, run_deck(folder))
    if failure:
        raise RunError(failure)
    return folder


def tilt_run(work, header, netlist):
    """I_TILT_eff of the tilt block at the corner, the mean of its 512 access devices in bracket
    units, and the block's extra VDD
    current while a hold is high (the VDDP part comes from VDD through the header), in A."""
    folder = Path(work) / "tilt"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").unlink(missing_ok=True)
    (folder / "deck.sp").write_text(included_deck("Model bench, tilt block", header, netlist, TILT_DECK))
    failure = run_failure("tilt block", folder, run_deck(folder))
    if failure:
        raise RunError(failure)
    figures = printed_figures(folder / "run.log", TILT_FIGURES)
    tilt = figures["i_tilt_eff_mean_corner_na"]
    if not tilt > 0:
        raise ModelError(f"the tilt block's I_TILT_eff of {tilt} nA is not positive")
    draw = figures["i_vdd_active_na"] + figures["i_vddp_active_na"]
    return 1e-9 * tilt, 1e-9 * max(draw, 0.0)


# PARAMETERS

def parameters(bare_folder, row_folder):
    """The model's supply figures from the block runs: {name: (charge C, current A)}.

    Each phase of the whole macro is the bare periphery plus sixteen times one row's share,
    except precharge, whose row share goes to the cells: one sixteenth of it a cell.
    """
    bare_supply, row_supply = read_supply(bare_folder / "supply.txt"), read_supply(row_folder / "supply.txt")
    timing = read_timing(bare_folder / "phases.txt")
    if read_timing(row_folder / "phases.txt") != timing:
        raise ChargeError("the two block runs have different timing")
    if timing.reads < 1:
        raise ChargeError("the block runs hold no read cycle")

    figures = {}
    for phase in PHASES:
        bare, row = phase_charge(bare_supply, timing, phase), phase_charge(row_supply, timing, phase)
        if phase == "precharge":
            figures[phase] = (bare.edge, bare.static)
            figures["cell_precharge"] = ((row.edge - bare.edge) / COLUMNS, (row.static - bare.static) / COLUMNS)
        else:
            figures[phase] = (combine(bare.edge, row.edge, ROWS), combine(bare.static, row.static, ROWS))

    standby = []
    for supply in (bare_supply, row_supply):
        start, stop = timing.standby(supply.time[-1])
        standby.append(charge(supply, start, stop) / (stop - start))
    figures["standby"] = (0.0, combine(standby[0], standby[1], ROWS))

    # One row read, as the row run reads row 0 on each read cycle, less the static current.
    reads = [charge(row_supply, *timing.window(f"read{n}")) for n in range(1, timing.reads + 1)]
    read_static = figures["latch"][1]
    figures["read"] = (float(np.mean(reads)) - read_static * timing.tclk, read_static)
    return timing, figures


def parameter_text(timing, figures, cells, corner, seed, tilt):
    lines = [f"# PUF macro model parameters at {corner}, mismatch seed {seed}, written by the model bench",
             "# (python3 benches/model.py, puf/model.py) from its block runs and its drawn-array resolve.",
             "# phase NAME Q_C I_A: charge at the phase's start and static current through it, whole macro",
             "# less the cells' precharge; read: one row read, drawn at each read's rising clock edge.",
             "# tilt I_EFF_A I_DRAW_A: the tilt current in bracket units and the extra VDD current while a",
             "# hold is high, from the tilt block's run at the corner.",
             "# cell ROW COL RESPONSE LOW_A HIGH_A SIGMA_A, HIGH_A -1 where no bisection step reversed the cell.",
             f"vdd {timing.vdd!r}"]
    for phase in ("standby", "wake", "precharge", "ramp", "latch", "read"):
        lines.append(f"phase {phase} {float(figures[phase][0])!r} {float(figures[phase][1])!r}")
    lines.append(f"cell_precharge {float(figures['cell_precharge'][0])!r} {float(figures['cell_precharge'][1])!r}")
    lines.append(f"tilt {float(tilt[0])!r} {float(tilt[1])!r}")
    for index in range(CELLS):
        row, column = divmod(index, COLUMNS)
        high = -1.0 if math.isinf(cells.high[index]) else float(cells.high[index])
        lines.append(f"cell {row} {column} {int(cells.response[index])} {float(cells.low[index])!r} {high!r} "
                     f"{float(cells.sigma[index])!r}")
    return "\n".join(lines) + "\n"


# MODEL RUNS

def words_to_bits(words):
    """Row-major cell bits from the sixteen words, first row first; bit c of a word is column c."""
    return np.array([(words[row] >> column) & 1 for row in range(ROWS) for column in range(COLUMNS)], dtype=np.int8)


def run_model(params, enrollments, seed, noise):
    existing(MODEL_BENCH, "model bench")
    try:
        return run_bench(MODEL_BENCH, params, seed=seed, noise=int(noise), enrollments=enrollments)
    except BenchError as error:
        raise ModelError(str(error)) from None


# FIGURES

def energy_error_pct(model_pj, transistor_pj):
    """Size of the model's error against the transistors, in % of the transistor figure."""
    if not transistor_pj > 0 or not math.isfinite(model_pj):
        raise ModelError(f"energies must be finite and the transistor one positive, not {model_pj}, {transistor_pj}")
    return 100 * abs(model_pj - transistor_pj) / transistor_pj


def bench(work, header, netlist, seed):
    work = Path(work)
    folders = {kind: transistor_run(work, kind, header, netlist) for kind in ("bare", "row", "enrollment")}
    enrollment = folders["enrollment"]
    _, _, resolve_cells = cell_results(enrollment, MACRO_NODE)
    write_cell_figures(work / "cell_figures.txt", resolve_cells)

    tilt = tilt_run(work, header, netlist)
    timing, figures = parameters(folders["bare"], folders["row"])
    params = work / "model_params.txt"
    params.write_text(parameter_text(timing, figures, resolve_cells, os.environ.get("SIGNOFF_CORNER", "?"), seed,
                                     tilt))

    transistor_timing = read_timing(enrollment / "phases.txt")
    supply = read_supply(enrollment / "supply.txt")
    transistor_pj = 1e12 * transistor_timing.vdd * charge(supply, *transistor_timing.window("enrollment"))
    transistor_bits = read_cells(enrollment / "cells_corner.txt").bits

    quiet = run_model(params, 1, seed + NOISE_SEED, False)
    noisy = run_model(params, ENROLLMENTS, seed + NOISE_SEED, True)
    model_bits = words_to_bits(quiet["words"])

    result = {
        "energy_error_pct": energy_error_pct(quiet["enroll_energy_pj"], transistor_pj),
        "model_energy_pj": quiet["enroll_energy_pj"],
        "transistor_energy_pj": transistor_pj,
        "model_read_energy_pj": quiet["read_energy_pj"],
        "model_noise_flip_pct": noisy["model_noise_flip_pct"],
        "noise_flip_pct": resolve_cells.noise_flip_pct,
        "response_differences": int(np.count_nonzero(model_bits != transistor_bits)),
        "i_tilt_eff_na": 1e9 * tilt[0],
    }
    for phase in ("wake", "precharge", "ramp", "latch"):
        start, stop = transistor_timing.window(phase)
        result[f"transistor_{phase}_pj"] = 1e12 * transistor_timing.vdd * charge(supply, start, stop)
        total = figures[phase][0] + figures[phase][1] * (stop - start)
        if phase == "precharge":
            total += CELLS * (figures["cell_precharge"][0] + figures["cell_precharge"][1] * (stop - start))
        result[f"model_{phase}_pj"] = 1e12 * timing.vdd * total
    return result


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="model")
    parser.parse_args(argv)
    try:
        work = environment_path("SIGNOFF_DIR")
        header = existing(environment_path("SIGNOFF_HEADER"), "SIGNOFF_HEADER")
        netlist = existing(environment_path("SIGNOFF_NETLIST"), "SIGNOFF_NETLIST")
        seed_text = os.environ.get("SIGNOFF_SEED", "")
        if not seed_text.isdigit():
            raise ModelError(f"SIGNOFF_SEED must be a whole number, not '{seed_text}'")
        figures = bench(work, header, netlist, int(seed_text))
    except (RunError, ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
