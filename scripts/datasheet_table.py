#!/usr/bin/env python3
"""Writes the datasheet's table of figures from a finished sign-off run."""
import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from puf.recorded_run import RecordError, read_values  # noqa: E402

BEGIN = "<!-- BEGIN TABLE: written by scripts/datasheet_table.py, do not edit by hand -->"
END = "<!-- END TABLE -->"

# What each bench simulates
SOURCES = {
    "resolve": "schematic array",
    "uniqueness": "schematic array",
    "resolve_drawn": "extracted array",
    "uniqueness_drawn": "extracted array",
    "readout": "extracted array",
    "rowread": "extracted array",
    "standby": "extracted array",
    "reenroll": "extracted array",
    "array_leak": "extracted array",
    "model": "model against the extracted array",
    "bias": "schematic block",
    "seqcheck": "RTL in ngspice",
    "logic": "RTL and model",
    "flow": "routed sequencer",
}


class TableError(ValueError):
    pass


# ROWS OF A CONFIGURATION

def read_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in file order."""
    rows = []
    seen = set()

    def load(path):
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: cannot be read ({error})") from None
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            load(ROOT / name if not Path(name).is_absolute() else name)
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise TableError(f"{path}: a [[spec]] row lacks its name or figure")
            if row["name"] in seen:
                raise TableError(f"{path}: row {row['name']} repeats")
            seen.add(row["name"])
            rows.append(row)

    load(config)
    return rows


# WORST VALUE

def margin(row, value):
    """How far a value lies inside its nearer bound; negative when it misses."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise TableError(f"row {row['name']} has no bound")
    return min(margins)


def worst(row, values):
    """The value of least margin; the first such one on a tie."""
    found = [value for value in values if value.row == row["name"]]
    if not found:
        return None
    return min(found, key=lambda value: margin(row, value.value))


# TEXT

def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def where_text(row, values):
    found = [value for value in values if value.row == row["name"]]
    corners = sorted({value.corner for value in found}, key=["tt", "ss", "ff", "sf", "fs"].index)
    samples = max(value.sample for value in found)
    text = ", ".join(corners)
    return f"{text} x {samples}" if samples else text


def table(configs, values, run_name):
    lines = [
        f"Figures of {run_name}.",
        "",
        "| Row | Limit | Worst | At | Corners x samples | Source | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    for config in configs:
        for row in read_rows(config):
            bench = row["figure"].split(".")[0]
            if bench not in SOURCES:
                raise TableError(f"row {row['name']}: no source is known for bench {bench}")
            low = worst(row, values)
            if low is None:
                lines.append(f"| {row['about']} | {limit_text(row)} | not measured | | | {SOURCES[bench]} | open |")
                continue
            at = low.corner + (f" sample {low.sample}" if low.sample else "")
            unit = f" {row['unit']}" if row.get("unit") else ""
            status = "met" if margin(row, low.value) >= 0 else "missed"
            if row.get("stretch"):
                status += ", stretch"
            lines.append(f"| {row['about']} | {limit_text(row)} | {number(low.value)}{unit} | {at} | "
                         f"{where_text(row, values)} | {SOURCES[bench]} | {status} |")
    return "\n".join(lines)


def replace_block(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError("the datasheet must hold one BEGIN TABLE and one END TABLE marker, in that order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{block}\n{END}{tail}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="append", nargs=2, metavar=("CONFIG", "FOLDER"), required=True,
                        help="a configuration and its sign-off folder; repeat for each")
    parser.add_argument("--name", required=True, help="the run's name, for the table's first line")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args()

    try:
        blocks = []
        for index, (config, folder) in enumerate(args.run):
            values = read_values(Path(folder) / "spec" / "values.csv")
            text = table([config], values, args.name)
            blocks.append(text if index == 0 else "\n".join(text.splitlines()[4:]))
        path = Path(args.datasheet)
        path.write_text(replace_block(path.read_text(), "\n".join(blocks)))
    except (RecordError, TableError, OSError) as error:
        sys.exit(f"datasheet_table: {error}")


if __name__ == "__main__":
    main()
