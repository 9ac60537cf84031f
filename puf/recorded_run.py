import csv
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

VALUES = Path("spec") / "values.csv"
REPORT = Path("report.json")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    sample: int    # 0 where the row has no samples
    value: float
    unit: str


def _text(path):
    path = Path(path)
    try:
        return path, path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror or error})") from None


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: '{text}' is not a finite number")
    return value


# VALUES OF EVERY RUN

def read_values(path):
    """spec/values.csv of a sign-off run: one line a row, corner and sample."""
    path, text = _text(path)
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise RecordError(f"{path}: expected the header '{','.join(VALUE_COLUMNS)}'")
    values = []
    seen = set()
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        if len(fields) != len(VALUE_COLUMNS):
            raise RecordError(f"{where}: expected {len(VALUE_COLUMNS)} fields, found {len(fields)}")
        row, place, value, unit, _ = fields
        match = re.fullmatch(r"([a-z]{2})(?: sample ([1-9][0-9]*))?", place)
        if not re.fullmatch(r"\w+", row) or match is None:
            raise RecordError(f"{where}: expected a row name and 'CORNER' or 'CORNER sample N', "
                              f"found '{row}' and '{place}'")
        entry = Value(row, match[1], int(match[2] or 0), _number(value, where), unit)
        if (row, entry.corner, entry.sample) in seen:
            raise RecordError(f"{where}: {row} at {place} repeats")
        seen.add((row, entry.corner, entry.sample))
        values.append(entry)
    return values


def row_values(values, row, corners=None):
    """The values of one row, at the given corners only if named; an absent row fails."""
    found = [value for value in values if value.row == row and (corners is None or value.corner in corners)]
    if not found:
        where = "" if corners is None else f" at {', '.join(corners)}"
        raise RecordError(f"the run holds no {row} values{where}")
    if corners is not None:
        missing = [corner for corner in corners if corner not in {value.corner for value in found}]
        if missing:
            raise RecordError(f"the run holds no {row} values at {', '.join(missing)}")
    return found


def run_folder(run, bench, value):
    """Folder of the run of bench that gave value."""
    if value.sample == 0:
        raise RecordError(f"{value.row} at {value.corner} names no sample, so no run folder")
    return Path(run) / "spec" / bench / f"{value.corner}_sample_{value.sample}"


# LIMITS

def upper_limit(path, row):
    """The 'at most' limit of a spec row, as report.json of the run states it.

    A row that gates is an item of the spec check; a stretch row is only a note there.
    """
    path, text = _text(path)
    try:
        spec = json.loads(text)["checks"]["spec"]
        texts = [item["text"] for item in spec["items"] if item["name"] == row]
        texts += [note for note in spec["notes"] if note.startswith(f"stretch row {row},")]
    except (ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: not a report with a spec check ({error})") from None
    if len(texts) != 1:
        raise RecordError(f"{path}: {len(texts)} entries for the row {row}, expected 1")
    limits = re.findall(r"\((?:at least \S+, )?at most (\S+)\)", texts[0])
    if len(limits) != 1:
        raise RecordError(f"{path}: the row {row} states no 'at most' limit: '{texts[0]}'")
    return _number(limits[0], f"{path}: {row}")


# LOGS

def printed(path, name):
    """The value that a log prints once as 'name = number'."""
    path, text = _text(path)
    found = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)
    if len(found) != 1:
        raise RecordError(f"{path}: {len(found)} lines '{name} = ...', expected 1")
    return _number(found[0].strip(), f"{path}: {name}")
