import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from puf.runs import RunError, environment_path, existing

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ("rtl/puf_pkg.sv", "rtl/puf_seq.sv")
MISSES_STATUS = 3          # a testbench that finishes with misses exits with this status
RUN_TIMEOUT_S = 600        # a hang fails here; each testbench also bounds its own simulated time


class LogicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Testbench:
    top: str               # top module, also the name of its vvp and log
    sources: tuple         # from the project root
    unit: str              # what the summary line counts first
    figure: str            # the count that the bench prints


TESTBENCHES = (
    Testbench("puf_logic_tb", SEQUENCER + ("rtl/puf_model.sv", "tb/puf_logic_tb.sv"), "checks", "failures"),
    Testbench("puf_order_tb", SEQUENCER + ("rtl/puf_model.sv", "tb/puf_order_tb.sv"), "checks", "order_failures"),
    Testbench("puf_reset_tb", SEQUENCER + ("tb/puf_reset_tb.sv",), "cases", "reset_unknowns"),
)


# SUMMARY LINE
# "puf_logic_tb: 2720 checks, 0 failures", "puf_order_tb: 767 checks, 0 order_failures"
# or "puf_reset_tb: 74 cases, 0 reset_unknowns"

def read_summary(testbench, text, status):
    """The figure of one finished run of a testbench, from its output and exit status."""
    if status not in (0, MISSES_STATUS):
        raise LogicError(f"{testbench.top} exited with status {status}, so it did not finish")
    prefix = f"{testbench.top}: "
    lines = [line.strip() for line in text.splitlines() if line.startswith(prefix)]
    if not lines:
        raise LogicError(f"{testbench.top} printed no summary line")
    if len(lines) > 1:
        raise LogicError(f"{testbench.top} printed {len(lines)} summary lines")
    pattern = rf"{re.escape(prefix)}(\d+) {testbench.unit}, (\d+) {testbench.figure}"
    match = re.fullmatch(pattern, lines[0])
    if not match:
        raise LogicError(f"{testbench.top}: garbled summary line '{lines[0]}'")
    count, value = int(match.group(1)), int(match.group(2))
    if count == 0:
        raise LogicError(f"{testbench.top} ran no {testbench.unit}")
    if (value == 0) != (status == 0):
        raise LogicError(f"{testbench.top} exited with status {status} but printed {value} {testbench.figure}")
    return value


# COMPILE AND RUN

def run_testbench(testbench, work, root=ROOT, defines=None):
    """Compile one testbench into work, run it from the project root and return its figure.

    defines maps macro names to strings, each passed to iverilog as a quoted -D value.
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{testbench.top}.vvp"
    log = work / f"{testbench.top}.log"
    image.unlink(missing_ok=True)

    macros = [f'-D{name}="{value}"' for name, value in (defines or {}).items()]
    compile_command = ["iverilog", "-g2012", *macros, "-s", testbench.top, "-o", str(image), *testbench.sources]
    compiled = execute(compile_command, root)
    if compiled.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed on {testbench.top} with status {compiled.returncode}:\n"
                         f"{compiled.stdout}{compiled.stderr}")

    # The model opens its parameter files by paths from the project root.
    result = execute(["vvp", "-n", str(image)], root)
    log.write_text(result.stdout + result.stderr)
    return read_summary(testbench, result.stdout, result.returncode)


def execute(command, root):
    try:
        return subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=RUN_TIMEOUT_S, check=False)
    except OSError as error:
        raise LogicError(f"cannot run {command[0]}: {error}") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{' '.join(command)} did not end within {RUN_TIMEOUT_S} s") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="logic")
    parser.add_argument("--default-params", help="parameter file of the bench's default die, in place of the committed one")
    parser.add_argument("--second-params", help="parameter file of the bench's second die, in place of the committed one")
    arguments = parser.parse_args(argv)
    try:
        work = environment_path("SIGNOFF_DIR")
        defines = {}
        for name, path in (("DEFAULT_PARAMS", arguments.default_params), ("SECOND_PARAMS", arguments.second_params)):
            if path is not None:
                defines[name] = existing(path, "parameter file")
        figures = {testbench.figure: run_testbench(testbench, work, defines=defines) for testbench in TESTBENCHES}
    except (RunError, LogicError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0
