import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("enroll", ROOT / "scripts" / "enroll.py")
enroll = importlib.util.module_from_spec(spec)
spec.loader.exec_module(enroll)


def words_file(path, flip=None, drop=None):
    lines = ["# row col read cell"]
    for row in range(16):
        for column in range(16):
            if (row, column) == drop:
                continue
            cell = int(row == column or (row == 3 and column == 0))
            read = 1 - cell if (row, column) == flip else cell
            lines.append(f"{row} {column} {read} {cell}")
    Path(path).write_text("\n".join(lines) + "\n")


def test_words_take_column_as_bit(tmp_path):
    words_file(tmp_path / "words.txt")
    words, wrong = enroll.readout_words(tmp_path / "words.txt")
    assert words[0] == 0x0001 and words[15] == 0x8000 and words[3] == 0x0009
    assert wrong == 0


def test_a_bit_read_wrong_is_counted(tmp_path):
    words_file(tmp_path / "words.txt", flip=(5, 2))
    words, wrong = enroll.readout_words(tmp_path / "words.txt")
    assert wrong == 1 and words[5] == 0x0024


def test_a_missing_bit_fails(tmp_path):
    words_file(tmp_path / "words.txt", drop=(7, 7))
    with pytest.raises(enroll.BenchError):
        enroll.readout_words(tmp_path / "words.txt")


def test_garbled_words_fail(tmp_path):
    words_file(tmp_path / "words.txt")
    with open(tmp_path / "words.txt", "a") as handle:
        handle.write("2 x 1 1\n")
    with pytest.raises(enroll.BenchError):
        enroll.readout_words(tmp_path / "words.txt")


def test_energy_is_the_last_printed(tmp_path):
    (tmp_path / "run.log").write_text("energy_pj = 1.5\nother = 2\nenergy_pj = 131.25\n")
    assert enroll.readout_energy(tmp_path / "run.log") == pytest.approx(131.25)
    (tmp_path / "run.log").write_text("wake_pj = 17.3\n")
    with pytest.raises(enroll.BenchError):
        enroll.readout_energy(tmp_path / "run.log")
