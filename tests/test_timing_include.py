import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "rtl" / "puf_pkg.sv"
INCLUDE = ROOT / "benches" / "include" / "puf_timing.spi"
COUNTS = ("WAKE_CYCLES", "EQ_CYCLES", "PRECHARGE_CYCLES", "RAMP_STEPS", "STEP_CYCLES", "LATCH_CYCLES")

PACKAGE_LINE = re.compile(r"\s*localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;\s*(//.*)?")
INCLUDE_LINE = re.compile(r"\s*\.param\s+(\w+)\s*=\s*(\d+)\s*(;.*|\$.*)?", re.I)


# PARSERS
def _read_counts(path, definition, line_pattern):
    """Counts defined in a file. A line that defines one of them in any other form is an error."""
    text = Path(path).read_text()
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not re.match(definition, line, re.I):
            continue
        defined = line.split("=")[0]
        if not any(re.search(rf"\b{name}\b", defined, re.I) for name in COUNTS):
            continue
        match = line_pattern.fullmatch(line)
        if not match or match[1].upper() not in COUNTS:
            raise ValueError(f"{path}:{number}: can't read a cycle count from {line.strip()!r}")
        name = match[1].upper()
        if name in found:
            raise ValueError(f"{path}:{number}: {name} is defined twice")
        found[name] = int(match[2])
    return found


def package_counts(path):
    return _read_counts(path, r"\s*localparam\b", PACKAGE_LINE)


def include_counts(path):
    return _read_counts(path, r"\s*\.param\b", INCLUDE_LINE)


def differences(package, include):
    found = []
    for name in COUNTS:
        if name not in package:
            found.append(f"{name} is missing from the package")
        if name not in include:
            found.append(f"{name.lower()} is missing from the SPICE include")
        if name in package and name in include and package[name] != include[name]:
            found.append(f"{name} is {package[name]} in the package and {include[name]} in the SPICE include")
    return found


# PROJECT FILES
def test_include_matches_package():
    package = package_counts(PACKAGE)
    include = include_counts(INCLUDE)
    assert differences(package, include) == []
    assert set(package) == set(COUNTS)


# PARSER CASES
GOOD_PACKAGE = """package puf_pkg;
  localparam int WAKE_CYCLES      = 32;
  localparam int EQ_CYCLES        = 28;  // comment
  localparam int PRECHARGE_CYCLES = 32;
  localparam int RAMP_STEPS       = 8;
  localparam int STEP_CYCLES      = 2;
  localparam int LATCH_CYCLES     = 2;
  localparam int RAMP_CYCLES      = RAMP_STEPS * STEP_CYCLES;
endpackage
"""

GOOD_INCLUDE = """* CYCLE COUNTS
.param wake_cycles = 32
.param eq_cycles = 28
.param precharge_cycles = 32
.param ramp_steps = 8
.param step_cycles = 2
.param latch_cycles = 2
.param ramp_cycles = {ramp_steps * step_cycles}
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_known_counts(tmp_path):
    expected = {"WAKE_CYCLES": 32, "EQ_CYCLES": 28, "PRECHARGE_CYCLES": 32, "RAMP_STEPS": 8, "STEP_CYCLES": 2, "LATCH_CYCLES": 2}
    assert package_counts(write(tmp_path, "pkg.sv", GOOD_PACKAGE)) == expected
    assert include_counts(write(tmp_path, "timing.spi", GOOD_INCLUDE)) == expected


@pytest.mark.parametrize("package_value, include_value", [(32, 16), (16, 32)])
def test_unequal_count_is_found_both_ways(tmp_path, package_value, include_value):
    package = package_counts(write(tmp_path, "pkg.sv", GOOD_PACKAGE.replace("WAKE_CYCLES      = 32", f"WAKE_CYCLES = {package_value}")))
    include = include_counts(write(tmp_path, "timing.spi", GOOD_INCLUDE.replace("wake_cycles = 32", f"wake_cycles = {include_value}")))
    assert differences(package, include) == [f"WAKE_CYCLES is {package_value} in the package and {include_value} in the SPICE include"]


def test_missing_count_is_found(tmp_path):
    package = package_counts(write(tmp_path, "pkg.sv", GOOD_PACKAGE.replace("  localparam int STEP_CYCLES      = 2;\n", "")))
    include = include_counts(write(tmp_path, "timing.spi", GOOD_INCLUDE.replace(".param eq_cycles = 28\n", "")))
    assert differences(package, include) == ["eq_cycles is missing from the SPICE include", "STEP_CYCLES is missing from the package"]


def test_empty_files_miss_every_count(tmp_path):
    found = differences(package_counts(write(tmp_path, "pkg.sv", "")), include_counts(write(tmp_path, "timing.spi", "")))
    assert len(found) == 2 * len(COUNTS)


@pytest.mark.parametrize("reader, name, text", [
    (package_counts, "pkg.sv", GOOD_PACKAGE.replace("= 28;", "= 2 8;")),
    (package_counts, "pkg.sv", GOOD_PACKAGE.replace("= 28;", "= 28")),
    (package_counts, "pkg.sv", GOOD_PACKAGE + "  localparam int EQ_CYCLES = 28;\n"),
    (include_counts, "timing.spi", GOOD_INCLUDE.replace("= 28", "= twenty-eight")),
    (include_counts, "timing.spi", GOOD_INCLUDE.replace("= 28", "= {eq}")),
    (include_counts, "timing.spi", GOOD_INCLUDE + ".param latch_cycles = 2\n"),
])
def test_garbled_file_fails(tmp_path, reader, name, text):
    with pytest.raises(ValueError, match=r"(can't read a cycle count|defined twice)"):
        reader(write(tmp_path, name, text))


@pytest.mark.parametrize("reader", [package_counts, include_counts])
def test_missing_file_fails(tmp_path, reader):
    with pytest.raises(FileNotFoundError):
        reader(tmp_path / "absent")
