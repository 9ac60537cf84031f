import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from puf import key_budget  # noqa: E402
from puf.screening import CORNERS, SEEDS, cell_name, kept_least, ones_fraction, read_record, worst_corner  # noqa: E402

RATE_BUDGET = 0.003      # kept-cell error rate of the key budget
KEPT_FLOOR = 225         # least kept cells of the key budget
LISTED = 8               # cells named in a disagreement before the rest are counted


def _percent(value, digits=3):
    return f"{100 * value:.{digits}f}%"


def _nanoamperes(value):
    return f"{1e9 * value:.2f}"


def _tilt(corner):
    least, most = _nanoamperes(corner.i_tilt_least), _nanoamperes(corner.i_tilt_most)
    return least if least == most else f"{least} to {most}"


def _cells(indices):
    names = [cell_name(index) for index in indices[:LISTED]]
    if len(indices) > LISTED:
        names.append(f"and {len(indices) - LISTED} more")
    return ", ".join(names)


def key_figures(corners):
    worst = worst_corner(corners)
    ones = ones_fraction(corners)
    least = kept_least(corners)
    return worst, least, ones, key_budget.key_budget(worst.error_rate, least, ones)


def bounded_figures(corners, least, ones):
    """The corner with the highest 95% upper limit of its rate, and the budget at that limit."""
    bounded = max(corners, key=lambda corner: corner.error_rate_upper)
    return bounded, key_budget.key_budget(bounded.error_rate_upper, least, ones)


# TABLES

def corner_table(corners):
    lines = ["| Corner | I_TILT_eff (nA) | Dies | Kept, least | Kept, mean | Masked, least | Masked, most | "
             "Environmental flips among kept cells, against R | Environmental flips among all cells | "
             "Expected noise flips a readout among kept cells, worst die | Kept-cell error rate |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        noisy = corner.noise_worst
        lines.append(f"| {corner.corner} | {_tilt(corner)} | {len(corner.dies)} | "
                     f"{corner.kept_least} | {corner.kept_mean:.1f} | {corner.masked_least} | {corner.masked_most} | "
                     f"{corner.flips_kept} of {corner.kept_cells} | {corner.flips_all} of {corner.all_cells} | "
                     f"{noisy.noise_kept:.3f} ({noisy.name}) | {_percent(corner.error_rate)} |")
    return lines


def budget_table(worst, least, ones, budget, corners):
    smallest = min((die for corner in corners for die in corner.dies), key=lambda die: die.kept)
    kept = sum(corner.kept_cells for corner in corners)
    ones_count = sum(die.kept_ones for corner in corners for die in corner.dies)
    return [
        "| Figure | Value |",
        "|---|---|",
        f"| Worst corner | {worst.corner} |",
        f"| Kept-cell error rate there | {_percent(worst.error_rate)} |",
        f"| t for 1e-9, BCH code of length {key_budget.LENGTH} | {budget.t} |",
        f"| Probability of more than t errors | {budget.tail:.3g} |",
        f"| Syndrome bits, 8t | {budget.syndrome_bits} |",
        f"| Ones among the kept reference bits of every die | {ones_count} of {kept} ({_percent(ones, 2)}) |",
        f"| Min-entropy of a kept cell | {budget.entropy_per_cell:.4f} bit |",
        f"| Kept cells, least of any die | {least} ({smallest.name}) |",
        f"| Min-entropy left after 8t | {budget.entropy_left:.1f} bits |",
    ]


def die_table(corner):
    lines = ["| Die | I_TILT_eff (nA) | Kept | Masked | Bracket below I_TILT_eff | Bracket straddling I_TILT_eff | "
             "Masked, bracket above | Kept, bracket below | Flips among kept cells, against R | "
             "Flips among kept cells, against the 1.8 V, 25 C enrollment | Flips among all cells | "
             "Expected noise flips among kept cells |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for die in corner.dies:
        lines.append(f"| {die.name} | {_nanoamperes(die.i_tilt_eff)} | {die.kept} | {die.masked_count} | "
                     f"{die.bracketed_below} | {die.straddling} | "
                     f"{die.masked_above.size} | {die.kept_below.size} | {die.flips_kept} | "
                     f"{die.flips_kept_reference} | {die.flips_all} | {die.noise_kept:.3f} |")
    return lines


# NOTE

def verdicts(worst, least, budget):
    if worst.error_rate > RATE_BUDGET:
        lines = [f"This is above the {_percent(RATE_BUDGET, 1)} of the key budget, so the budget is not met."]
    else:
        lines = [f"This is within the {_percent(RATE_BUDGET, 1)} of the key budget."]
    if least < KEPT_FLOOR:
        lines.append(f"The least die keeps {least} cells, fewer than the {KEPT_FLOOR} that the key budget asks for.")
    if budget.entropy_left < key_budget.KEY_BITS:
        lines.append(f"The {budget.entropy_left:.1f} bits left after the syndrome are short of a "
                     f"{key_budget.KEY_BITS}-bit key.")
    else:
        lines.append(f"The {budget.entropy_left:.1f} bits left after the syndrome cover a "
                     f"{key_budget.KEY_BITS}-bit key.")
    return " ".join(lines)


def disagreements(corners):
    lines = []
    for corner in corners:
        for die in corner.dies:
            if die.masked_above.size:
                lines.append(f"- {die.name}: masked with the bracket above I_TILT_eff, {_cells(die.masked_above)}")
            if die.kept_below.size:
                lines.append(f"- {die.name}: kept with the bracket below I_TILT_eff, {_cells(die.kept_below)}")
    if not lines:
        return ["Every mask agrees with the bisection: no masked cell has its bracket above I_TILT_eff, and no "
                "kept cell has its bracket below it."]
    return ["The cells whose mask disagrees with the bisection at I_TILT_eff are:", ""] + lines


def anomalies(corners):
    lines = []
    against = sum(die.against_tilt for corner in corners for die in corner.dies)
    if against:
        lines.append(f"{against} of the masked cells read 0 under the tilt toward 1 and 1 under the tilt toward 0, "
                     "against both tilts.")
    unbounded = [die for corner in corners for die in corner.dies if die.unbounded_straddling]
    if unbounded:
        names = ", ".join(f"{die.name} ({die.unbounded_straddling})" for die in unbounded)
        lines.append(f"Cells that no bisection step reversed lie below I_TILT_eff at {names}, so the tilt current "
                     "is above the bisection's top step there.")
    return [" ".join(lines)] if lines else []


def format_note(corners, record, run):
    worst, least, ones, budget = key_figures(corners)
    seeds = sorted({len(corner.dies) for corner in corners})
    dies = " or ".join(str(count) for count in seeds)
    lines = [
        f"<!-- Written by scripts/screening_doc.py from the record in {record}; rerun the script rather than edit. -->",
        "# Screening by tilted enrollments",
        "",
        f"This note was written by scripts/screening_doc.py from the screening record in {record}, "
        f"run {run}.",
        "",
        "A generation runs two tilt enrollments at 1.8 V and 25 C, one toward 1 and one toward 0. During each "
        "precharge a current I_TILT_eff pushes every cell toward the tilt. I_TILT_eff is in the bracket units of "
        "the resolve bench, a floating current from QB to Q. A cell whose two tilted responses differ is masked, "
        "and the agreed tilted value of a kept cell is its reference bit R. At reproduction one normal enrollment "
        "is compared with R over the kept cells, and a binary BCH code of length 255 corrects up to t errors "
        "at a cost of 8t syndrome bits.",
        "",
        "Each die's I_TILT_eff is measured in its own tilt enrollments, at 1.8 V and 25 C of the corner's "
        "process: half the mean current that the tilted access devices of the sixteen diagonal cells sink at "
        "the middle of precharge. Every die's mask is set against its own figure. Every die "
        "also has a normal enrollment at its corner, one at 1.8 V and 25 C, and the per-cell figures of the "
        "corner (balancing-current bracket and noise flip probability a readout). Response 1 means Q above QB.",
        "",
        "We take the error rate of a kept cell as the environmental flips against R among the kept cells plus "
        "the sum of their noise flip probabilities, divided by the kept cells, pooled over the corner's dies. "
        "A cell that no bisection step reversed carries a bound on its flip probability, so the noise part "
        "of the rate is an upper bound. t is the least value for which more than t errors in the 255 bits "
        "of the code occur with a probability of at most 1e-9 at the worst corner's rate (binomial tail). "
        "Masked bits never err, so counting them at that rate makes t conservative.",
        "",
        "## Results",
        "",
        f"Figures of run {run}, {dies} dies a corner:",
        "",
    ]
    lines += corner_table(corners)
    lines += [
        "",
        f"The worst corner is {worst.corner}, with a kept-cell error rate of {_percent(worst.error_rate)}. "
        + verdicts(worst, least, budget),
        "",
        "## Key budget",
        "",
        f"Figures of run {run}:",
        "",
    ]
    lines += budget_table(worst, least, ones, budget, corners)
    bounded, bound_budget = bounded_figures(corners, least, ones)
    lines += [
        "",
        "The min-entropy of a kept cell is -log2 of the larger of the fractions of ones and zeros among the "
        "kept reference bits of every die, and the entropy left is the least kept cells of any die times it, "
        "less 8t.",
        "",
        f"A record of {dies} dies a corner bounds no tail by itself, so the key extractor takes t at the "
        "one-sided 95% upper limit of the rate instead: the Clopper-Pearson limit of the environmental errors "
        "over the kept cells of a corner, plus its expected noise flips.",
        "",
        f"Figures of run {run}:",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Corner with the highest upper limit | {bounded.corner} |",
        f"| Environmental errors among its kept cells | {bounded.flips_kept} of {bounded.kept_cells} |",
        f"| Upper limit of the kept-cell error rate | {_percent(bounded.error_rate_upper)} |",
        f"| t for 1e-9 at that limit, BCH code of length {key_budget.LENGTH} | {bound_budget.t} |",
        f"| Probability of more than t errors at that limit | {bound_budget.tail:.3g} |",
        f"| Min-entropy left after 8t at that limit | {bound_budget.entropy_left:.1f} bits |",
        "",
        "## Dies",
        "",
        "Each mask is set beside the bisection of the corner's resolve run at I_TILT_eff. A cell whose bracket "
        "lies wholly below I_TILT_eff follows both tilts and must be masked, and one whose bracket lies wholly "
        "above keeps its own response under both and must be kept. A cell whose bracket straddles I_TILT_eff "
        "can go either way.",
        "",
    ]
    for corner in corners:
        lines += [f"### {corner.corner}, I_TILT_eff {_tilt(corner)} nA", "",
                  f"Figures of run {run}:", ""]
        lines += die_table(corner) + [""]
    lines += disagreements(corners) + [""]
    extra = anomalies(corners)
    if extra:
        lines += extra + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Screening note from a recorded screening run.")
    parser.add_argument("--record", required=True, help="record folder, laid out as CORNER/seed_N/")
    parser.add_argument("--out", required=True, help="note to write")
    parser.add_argument("--run", required=True, help="name of the run, such as its commit and date")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--seeds", type=int, default=SEEDS, help="dies a corner")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run")
    if args.seeds < 1:
        parser.error("--seeds must be at least 1")
    try:
        corners = read_record(args.record, args.corners, args.seeds)
        note = format_note(corners, args.record, args.run)
    except ValueError as error:
        print(f"screening_doc: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(note)
    worst, least, ones, budget = key_figures(corners)
    bounded, bound_budget = bounded_figures(corners, least, ones)
    print(f"worst corner {worst.corner}, kept-cell error rate {_percent(worst.error_rate)}, t = {budget.t}, "
          f"entropy left {budget.entropy_left:.1f} bits; at the 95% upper limit "
          f"{_percent(bounded.error_rate_upper)} ({bounded.corner}), t = {bound_budget.t}, "
          f"entropy left {bound_budget.entropy_left:.1f} bits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
