import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from puf.resolve_files import read_cells

ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)


class RunError(RuntimeError):
    pass


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set")
    return Path(value).resolve()


def existing(path, what):
    path = Path(path).resolve()
    if not path.is_file():
        raise RunError(f"{what} {path} does not exist")
    return path


def included_deck(title, header, netlist, deck):
    """A plain deck of the project behind signoff's header and netlist, under its own title."""
    lines = Path(deck).read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise RunError(f"{deck} does not end with .end")
    return "\n".join([title, f".include {header}", f".include {netlist}"] + lines[1:] + [""])


def printed_figures(log, names):
    """The figures that a run printed as 'name = number', by name; a missing or garbled one fails."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in names:
            try:
                found[fields[0]] = float(fields[2])
            except ValueError:
                raise RunError(f"{log}: '{line.strip()}' is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{log}: no figure {', '.join(missing)}")
    return found


def run_deck(folder):
    """Run folder/deck.sp in batch mode, its output in folder/run.log; return the exit status."""
    folder = Path(folder)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT)
    return result.returncode


def run_failure(label, folder, returncode):
    """A message when the run failed, else None. ngspice exits 0 after errors in .control."""
    folder = Path(folder)
    if returncode != 0:
        return f"{label}: ngspice exited with status {returncode}, see {folder / 'run.log'}"
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        if ERROR_LINE.match(line):
            return f"{label}: ngspice reported '{line.strip()}', see {folder / 'run.log'}"
    return None


def run_responses(folders, result_file, jobs=None, label=str):
    """Run the deck of each folder, jobs at a time, and return by the same keys the response bits
    that each wrote to result_file; every failure is listed in one RunError, named by label(key)."""
    with ThreadPoolExecutor(max_workers=jobs or len(folders)) as pool:
        returncodes = dict(zip(folders, pool.map(run_deck, folders.values())))

    failures = []
    responses = {}
    for key, folder in folders.items():
        failure = run_failure(label(key), folder, returncodes[key])
        if failure is None:
            try:
                responses[key] = read_cells(Path(folder) / result_file).bits
            except ValueError as error:
                failure = f"{label(key)}: {error}"
        if failure:
            failures.append(failure)
    if failures:
        raise RunError("\n".join(failures))
    return responses
