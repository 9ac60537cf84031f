import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from puf.screening_bench import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main())
