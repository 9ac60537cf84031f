#!/usr/bin/env python3
import argparse
import ctypes
import json
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

BUDGET_FILE = Path(__file__).resolve().parents[1] / "signoff" / "cpu_budget.tsv"
BUDGET_HEADER = ["bench", "cpu_seconds", "reason"]

# Command benches that run Icarus or OpenROAD, not ngspice; each is timed by its command.log.
OTHER_TOOLS = {"logic", "flow"}

AT_FDCWD = -100
STATX_MTIME = 0x40
STATX_BTIME = 0x800


class TableError(RuntimeError):
    pass


# FILE TIMES

class _StatxTimestamp(ctypes.Structure):
    _fields_ = [("sec", ctypes.c_int64), ("nsec", ctypes.c_uint32), ("reserved", ctypes.c_int32)]


class _Statx(ctypes.Structure):
    _fields_ = [
        ("mask", ctypes.c_uint32), ("blksize", ctypes.c_uint32), ("attributes", ctypes.c_uint64),
        ("nlink", ctypes.c_uint32), ("uid", ctypes.c_uint32), ("gid", ctypes.c_uint32),
        ("mode", ctypes.c_uint16), ("spare0", ctypes.c_uint16),
        ("ino", ctypes.c_uint64), ("size", ctypes.c_uint64), ("blocks", ctypes.c_uint64),
        ("attributes_mask", ctypes.c_uint64),
        ("atime", _StatxTimestamp), ("btime", _StatxTimestamp),
        ("ctime", _StatxTimestamp), ("mtime", _StatxTimestamp),
        ("spare", ctypes.c_uint64 * 16),
    ]


_LIBC = ctypes.CDLL(None, use_errno=True)


def birth_time(path):
    """Creation time of a file in seconds, or None where the file system keeps none."""
    statx = getattr(_LIBC, "statx", None)
    if statx is None:
        return None
    result = _Statx()
    if statx(AT_FDCWD, os.fsencode(path), 0, STATX_BTIME, ctypes.byref(result)) != 0:
        error = ctypes.get_errno()
        raise OSError(error, os.strerror(error), str(path))
    if not result.mask & STATX_BTIME or result.btime.sec == 0:
        return None
    return result.btime.sec + result.btime.nsec * 1e-9


def file_times(path):
    """(creation or None, last write) of a file, in seconds."""
    return birth_time(path), os.stat(path).st_mtime_ns * 1e-9


# RUN FOLDERS

@dataclass
class Point:
    name: str
    seconds: float = None
    simulations: int = 0
    problems: list = field(default_factory=list)


@dataclass
class Bench:
    name: str
    points: list

    @property
    def missing(self):
        return [point for point in self.points if point.seconds is None]

    @property
    def seconds(self):
        return None if self.missing else sum(point.seconds for point in self.points)

    @property
    def largest(self):
        return None if self.missing else max(point.seconds for point in self.points)

    @property
    def simulations(self):
        return sum(point.simulations for point in self.points)


def job_seconds(log, times):
    """Seconds from the start of the job that wrote log to its last write, or a reason why not."""
    if not log.is_file():
        return None, f"{log} is missing"
    if log.stat().st_size == 0:
        return None, f"{log} is empty"
    start, end = times(log)
    if start is None:
        # signoff writes NAME.log.cmd as it starts the job
        marker = log.with_name(log.name + ".cmd")
        if marker.is_file():
            start = times(marker)[1]
    if start is None:
        return None, f"{log} has no creation time and no .cmd file"
    if not end >= start:
        return None, f"{log} was last written before it was created"
    return end - start, None


def command_runs(folder):
    """The run.log of every ngspice run that a command started below its own folder."""
    return sorted(log for log in folder.rglob("run.log")
                  if log.parent != folder and any(log.parent.glob("*.sp")))


def read_point(folder, times):
    point = Point(folder.name)
    if (folder / "command.log").exists() and folder.parent.name in OTHER_TOOLS:
        logs = [folder / "command.log"]
    elif (folder / "command.log").exists():
        logs = command_runs(folder)
        if not logs:
            point.problems.append(f"{folder}: the command left no ngspice run")
            return point
        point.simulations = len(logs)
    else:
        logs = [folder / "run.log"]
        point.simulations = 1
        if (folder / "post.log").exists():
            logs.append(folder / "post.log")

    total = 0.0
    for log in logs:
        seconds, problem = job_seconds(log, times)
        if problem:
            point.problems.append(problem)
        else:
            total += seconds
    if not point.problems:
        point.seconds = total
    return point


def read_benches(folder, times=file_times):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise TableError(f"{spec} does not exist")
    benches = []
    for bench_folder in sorted(path for path in spec.iterdir() if path.is_dir()):
        points = [read_point(path, times) for path in sorted(bench_folder.iterdir()) if path.is_dir()]
        if not points:
            points = [Point(bench_folder.name, problems=[f"{bench_folder} holds no run"])]
        benches.append(Bench(bench_folder.name, points))
    if not benches:
        raise TableError(f"{spec} holds no bench")
    return benches


def wall_seconds(folder, times=file_times):
    """signoff's own run: from its marker file, made as it empties the folder, to report.json."""
    folder = Path(folder)
    report, marker = folder / "report.json", folder / ".signoff"
    if not report.is_file():
        return None, f"{report} is missing"
    try:
        json.loads(report.read_text())
    except ValueError as error:
        raise TableError(f"{report} is not JSON: {error}") from None
    if not marker.is_file():
        return None, f"{marker} is missing"
    seconds = times(report)[1] - times(marker)[1]
    if seconds < 0:
        return None, f"{report} is older than {marker}"
    return seconds, None


# BUDGETS

def read_budgets(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"budget file {path} does not exist")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split("\t") != BUDGET_HEADER:
        raise TableError(f"{path}: the first line must be {' '.join(BUDGET_HEADER)}, tab-separated")
    budgets = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split("\t")
        if len(fields) != 3 or not all(part.strip() for part in fields):
            raise TableError(f"{path}:{number}: expected a bench, CPU seconds and a reason")
        bench, seconds, _ = fields
        try:
            value = float(seconds)
        except ValueError:
            raise TableError(f"{path}:{number}: '{seconds}' is not a number of seconds") from None
        if not math.isfinite(value) or value <= 0:
            raise TableError(f"{path}:{number}: the budget of {bench} must be a positive number")
        if bench in budgets:
            raise TableError(f"{path}:{number}: {bench} is listed twice")
        budgets[bench] = value
    return budgets


# TABLE

def figure(value):
    return "missing" if value is None else f"{value:.0f}"


def table(name, benches, budgets, wall):
    """The Markdown table of one configuration and the problems that left figures out."""
    problems = [problem for bench in benches for point in bench.points for problem in point.problems]
    rows = [
        f"CPU time of {name}",
        "",
        "| Bench | Runs | ngspice runs | Measured s | Largest run s | Budget a run s | Projected s |",
        "|---|---|---|---|---|---|---|",
    ]
    projected = 0.0
    for bench in benches:
        budget = budgets.get(bench.name)
        if budget is None:
            problems.append(f"{bench.name} has no budget in the budget file")
            budget_text = projection_text = "no budget"
        else:
            projected += len(bench.points) * budget
            budget_text, projection_text = f"{budget:g}", figure(len(bench.points) * budget)
        rows.append(f"| {bench.name} | {len(bench.points)} | {bench.simulations} | {figure(bench.seconds)} "
                    f"| {figure(bench.largest)} | {budget_text} | {projection_text} |")

    measured = None if any(bench.seconds is None for bench in benches) else sum(bench.seconds for bench in benches)
    unbudgeted = any(bench.name not in budgets for bench in benches)
    rows.append(f"| total | {sum(len(bench.points) for bench in benches)} | "
                f"{sum(bench.simulations for bench in benches)} | {figure(measured)} | | | "
                f"{'missing' if unbudgeted else figure(projected)} |")

    seconds, problem = wall
    if problem:
        problems.append(problem)
    rows += [
        "",
        f"Wall time of {name}: " + ("missing." if seconds is None else f"{seconds:.0f} s."),
        "A run is one corner and sample of a bench. Measured seconds add up the wall time of each"
        " one-thread job of a run, from the creation of its log to its last write, because no log"
        " records CPU time; a command bench counts the ngspice runs that it started.",
    ]
    if problems:
        rows += ["", "Left out:", *(f"- {problem}" for problem in problems)]
    return "\n".join(rows), problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cpu_table", description="CPU table of signoff run folders")
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME of each configuration")
    parser.add_argument("--budget", default=BUDGET_FILE, help="bench, CPU seconds a run, reason")
    arguments = parser.parse_args(argv)

    failed = False
    try:
        budgets = read_budgets(arguments.budget)
        for folder in arguments.folders:
            text, problems = table(Path(folder).name, read_benches(folder), budgets, wall_seconds(folder))
            print(text + "\n")
            failed = failed or bool(problems)
    except (TableError, OSError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
