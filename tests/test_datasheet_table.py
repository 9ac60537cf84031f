import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

import datasheet_table  # noqa: E402
from puf.recorded_run import Value, read_values, RecordError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet_table"
SCRIPT = ROOT / "scripts" / "datasheet_table.py"


def lines_of(text):
    return {line.split(" | ")[0].lstrip("| "): line for line in text.splitlines() if line.startswith("| ")}


def test_rows_come_with_their_included_file_first():
    names = [row["name"] for row in datasheet_table.read_rows(CASES / "config.toml")]
    assert names == ["leak", "split", "window", "slack"]


def test_worst_of_each_row():
    text = datasheet_table.table([CASES / "config.toml"], read_values(CASES / "values.csv"), "run X")
    lines = lines_of(text)
    assert text.splitlines()[0] == "Figures of run X."
    assert lines["Leakage"] == "| Leakage | at most 10 nA | 12 nA | ss | ss, ff | extracted array | missed |"
    assert lines["Split"] == "| Split | at least 150 mV | 180 mV | tt sample 2 | tt x 2 | extracted array | met |"
    # -0.045 V lies 5 mV inside its bound, 0.04 V lies 10 mV inside
    assert lines["Window"] == "| Window | -0.05 to 0.05 V | -0.045 V | ss sample 1 | tt, ss x 1 | schematic array | met |"
    assert lines["Slack"] == "| Slack | at least 0 ns | not measured | | | routed sequencer | open |"


@pytest.mark.parametrize("first, second", [(180.0, 216.0), (216.0, 180.0)])
def test_worst_in_both_orders(first, second):
    row = {"name": "split", "min": 150}
    values = [Value("split", "tt", 1, first, "mV"), Value("split", "tt", 2, second, "mV")]
    assert datasheet_table.worst(row, values).value == 180.0
    row = {"name": "split", "max": 200}
    assert datasheet_table.worst(row, values).value == 216.0


def test_margin_sign():
    assert datasheet_table.margin({"name": "a", "max": 10}, 12) == -2
    assert datasheet_table.margin({"name": "a", "min": 150}, 180) == 30
    assert datasheet_table.margin({"name": "a", "min": -1, "max": 1}, 0.5) == 0.5


def test_unknown_bench_fails():
    with pytest.raises(datasheet_table.TableError, match="nokit"):
        datasheet_table.table([CASES / "unknown_bench.toml"], [], "run X")


def test_missing_config_fails():
    with pytest.raises(datasheet_table.TableError, match="cannot be read"):
        datasheet_table.read_rows(CASES / "absent.toml")


def test_garbled_values_fail():
    with pytest.raises(RecordError):
        read_values(CASES / "garbled.csv")


def test_block_is_replaced_and_the_rest_kept(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text((CASES / "values.csv").read_text())
    sheet = tmp_path / "datasheet.md"
    sheet.write_text((CASES / "datasheet.md").read_text())
    subprocess.run([sys.executable, SCRIPT, "--run", CASES / "config.toml", run, "--name", "run X",
                    "--datasheet", sheet], check=True)
    text = sheet.read_text()
    assert text.startswith("# Datasheet\n\nText above.\n")
    assert text.endswith("<!-- END TABLE -->\n\nText below.\n")
    assert "old" not in text
    assert "| Leakage | at most 10 nA | 12 nA |" in text


def test_missing_marker_fails():
    with pytest.raises(datasheet_table.TableError, match="marker"):
        datasheet_table.replace_block("no markers here", "table")


def test_missing_run_folder_fails(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text((CASES / "datasheet.md").read_text())
    result = subprocess.run([sys.executable, SCRIPT, "--run", CASES / "config.toml", tmp_path / "absent",
                             "--name", "run X", "--datasheet", sheet], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot be read" in result.stderr
    assert "old" in sheet.read_text()
