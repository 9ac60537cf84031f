import os
import re
import subprocess
from pathlib import Path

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
