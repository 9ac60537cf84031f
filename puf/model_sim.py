import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build" / "sim" / "puf_model_tb.vvp"
ROWS = 16

FIGURES = {
    "enroll_energy_pj": float,
    "read_energy_pj": float,
    "enrollments": int,
    "noise_flips": int,
    "model_noise_flip_pct": float,
}
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
WORD_LINE = re.compile(r"^word (\d+) ([0-9a-fA-FxXzZ]{4})$")


class BenchError(RuntimeError):
    pass


# MODEL BENCH

def run_bench(bench, params, seed=1, noise=1, enrollments=1, flips=None):
    """Run the model bench once and return its printed figures."""
    command = ["vvp", "-n", str(bench), f"+puf_params={params}", f"+puf_seed={seed}",
               f"+puf_noise={noise}", f"+enrollments={enrollments}"]
    if flips is not None:
        command.append(f"+flips={flips}")
    try:
        result = subprocess.run(command, capture_output=True, text=True, check=False)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from None
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with status {result.returncode}:\n"
                         f"{result.stdout}{result.stderr}")
    return read_bench_output(result.stdout)


def read_bench_output(text):
    figures = {}
    words = {}
    for line in text.splitlines():
        word = WORD_LINE.match(line)
        figure = FIGURE_LINE.match(line)
        if word:
            row = int(word.group(1))
            if row >= ROWS or row in words:
                raise BenchError(f"word line for row {row} is out of range or repeated")
            if re.search("[xXzZ]", word.group(2)):
                raise BenchError(f"word of row {row} is unknown: {word.group(2)}")
            words[row] = int(word.group(2), 16)
        elif figure and figure.group(1) in FIGURES:
            name, value = figure.groups()
            if name in figures:
                raise BenchError(f"{name} printed twice")
            try:
                figures[name] = FIGURES[name](value)
            except ValueError:
                raise BenchError(f"{name} = {value} is not a number") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    if len(words) != ROWS:
        raise BenchError(f"the bench printed {len(words)} words, not {ROWS}")
    figures["words"] = [words[row] for row in range(ROWS)]
    return figures
