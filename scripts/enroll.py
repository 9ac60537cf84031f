import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from puf.model_sim import BENCH, ROOT, ROWS, BenchError, read_bench_output, run_bench  # noqa: E402,F401


# TRANSISTOR ENROLLMENT
# The readout bench's run of one mismatch sample: signoff numbers a row's samples from
# 1, and takes at least two, so SEED samples run and the last is reported.

def readout_words(path):
    """words.txt of a readout run: 'row col read cell' for every bit read; the words and the bits read wrong."""
    words = [0] * ROWS
    seen = set()
    wrong = 0
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot be read ({error.strerror or error})") from None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            row, column, bit, cell = (int(float(field)) for field in fields)
        except ValueError:
            raise BenchError(f"{path}:{number}: expected 'row col read cell', found '{line}'") from None
        if not (0 <= row < ROWS and 0 <= column < 16 and bit in (0, 1) and cell in (0, 1)) or (row, column) in seen:
            raise BenchError(f"{path}:{number}: '{line}' is out of range or repeats a bit")
        seen.add((row, column))
        words[row] |= bit << column
        wrong += bit != cell
    if len(seen) != ROWS * 16:
        raise BenchError(f"{path}: {len(seen)} bits read, not {ROWS * 16}")
    return words, wrong


def readout_energy(path):
    """The last energy_pj that a readout run printed."""
    found = re.findall(r"(?m)^energy_pj = (\S+)$", Path(path).read_text(errors="replace"))
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        raise BenchError(f"{path}: no energy_pj line") from None


def spice_enrollment(corner, seed, jobs):
    out = ROOT / "build" / "enroll" / f"{corner}_seed{seed}"
    command = ["signoff", "sim", "signoff/puf.toml", "readout", "--corner", corner, "--samples", str(max(seed, 2)),
               "-j", str(jobs), "--out", str(out)]
    print("==", " ".join(command), flush=True)
    if subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL).returncode != 0:
        raise BenchError("the readout run failed")
    folder = out / "spec" / "readout" / f"{corner}_sample_{seed}"
    words, wrong = readout_words(folder / "words.txt")
    return {"words": words, "wrong": wrong, "energy_pj": readout_energy(folder / "run.log"), "folder": folder}


# REPORT

def word_table(words):
    columns = 4
    lines = ["   ".join(["row  word"] * columns)]
    for first in range(ROWS // columns):
        cells = [f"{row:3d}  {words[row]:04x}" for row in range(first, ROWS, ROWS // columns)]
        lines.append("   ".join(cells))
    return lines


def format_enrollment(figures, params, seed):
    lines = [f"Enrollment on the model, parameter file {params}, seed {seed}", ""]
    lines += word_table(figures["words"])
    lines.append("")
    lines.append(f"bits that differ from the file's responses: {figures['noise_flips']} of {ROWS * 16}")
    lines.append(f"enrollment energy: {figures['enroll_energy_pj']:.2f} pJ "
                 f"(16-row read-out: {figures['read_energy_pj']:.2f} pJ more)")
    return "\n".join(lines)


def format_spice(figures, corner, seed):
    lines = [f"Enrollment on transistors, readout bench at {corner}, mismatch seed {seed} ({figures['folder']})", ""]
    lines += word_table(figures["words"])
    lines.append("")
    lines.append(f"bits read other than the cells hold: {figures['wrong']} of {ROWS * 16}")
    lines.append(f"energy of the enrollment and its 16-row read-out: {figures['energy_pj']:.2f} pJ")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="One enrollment of the macro, on the model or on transistors.")
    parser.add_argument("--bench", default=str(BENCH), help="compiled model bench")
    parser.add_argument("--params", help="model parameter file")
    parser.add_argument("--seed", type=int, default=1, help="noise seed, or with --spice the mismatch seed")
    parser.add_argument("--spice", action="store_true", help="run the readout bench on transistors instead")
    parser.add_argument("--corner", default="tt", help="with --spice: the corner")
    parser.add_argument("--jobs", type=int, default=2, help="with --spice: runs at once")
    args = parser.parse_args(argv)
    try:
        if args.seed < 1:
            raise BenchError("--seed must be at least 1")
        if args.spice:
            print(format_spice(spice_enrollment(args.corner, args.seed, args.jobs), args.corner, args.seed))
            return 0
        if not args.params:
            raise BenchError("--params is needed for an enrollment on the model")
        figures = run_bench(args.bench, args.params, seed=args.seed)
    except BenchError as error:
        print(f"enroll: {error}", file=sys.stderr)
        return 1
    print(format_enrollment(figures, args.params, args.seed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
