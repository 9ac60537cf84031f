"""Writes doc/normal_mode.md from the two resolve runs of scripts/run_normal_mode_check.sh."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from puf.normal_mode import compare  # noqa: E402


def note(rows, run):
    differing = sum(count for _, count, _ in rows)
    lines = [
        "<!-- Written by scripts/normal_mode_doc.py from the runs of scripts/run_normal_mode_check.sh. -->",
        "# Normal mode with and without the screening devices",
        "",
        "The screening mode adds the tilt block, the tilt rail on the word-line drivers and the separate",
        "precharge, clear and keeper gates of the bitline precharge. Every deck puts the array ahead of",
        "the periphery, so the cells draw the same mismatch with or without these devices, and in normal",
        "mode the devices must leave every response as it was. The resolve bench was run at tt on this",
        "tree and on a copy with the decoder, bitline precharge and wire loads of the design before the",
        "screening mode and no tilt block, at the same seeds.",
        "",
        f"Figures of {run}:",
        "",
        "| Sample | Cells that differ | Ones, with the screening devices |",
        "|---|---|---|",
    ]
    lines += [f"| {sample} | {count} | {ones:.1f}% |" for sample, count, ones in rows]
    lines += ["", f"{differing} of {256 * len(rows)} responses differ."
              + (" Normal mode is unchanged." if differing == 0 else " Normal mode is not unchanged."), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="normal_mode_doc")
    parser.add_argument("--with", dest="with_run", required=True)
    parser.add_argument("--without", dest="without_run", required=True)
    parser.add_argument("--samples", type=int, default=8)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--run", required=True)
    arguments = parser.parse_args(argv)
    try:
        rows = compare(arguments.with_run, arguments.without_run, arguments.corner, arguments.samples)
    except (OSError, ValueError) as error:
        print(f"normal_mode_doc: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(note(rows, arguments.run))
    print(f"differing = {sum(count for _, count, _ in rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
