import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from puf.resolve import format_figures, resolve_results  # noqa: E402
from puf.resolve_files import write_cell_figures  # noqa: E402
from puf.response import response_figures  # noqa: E402

CELL_FIGURES = "cell_figures.txt"


def main(arguments):
    # --responses: a run that wrote only the corner and reference responses (the drawn array)
    if arguments not in ([], ["--responses"]):
        print(f"resolve_post: unknown arguments {' '.join(arguments)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("resolve_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        if arguments:
            figures = response_figures(folder)
        else:
            (Path(folder) / CELL_FIGURES).unlink(missing_ok=True)
            figures, cells = resolve_results(folder)
            write_cell_figures(Path(folder) / CELL_FIGURES, cells)
    except (OSError, ValueError) as error:
        print(f"resolve_post: {error}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
