"""Known answers for scripts/layout/rules.py on both sides of each limit."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "scripts" / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases" / "rules_layouts.py"

# case: {rule: (measured, violations)}; every rule not named must report no violation
EXPECTED = {
    "lu_19": {"LU.b": (1, 0)},
    "lu_21": {"LU.b": (1, 1)},
    "lu_diagonal_19": {"LU.b": (1, 0)},
    "lu_diagonal_21": {"LU.b": (1, 1)},
    "lu_partly_beyond": {"LU.b": (1, 1)},
    "lu_no_tie": {"LU.b": (1, 1)},
    "lu_in_well": {"LU.b": (0, 0)},
    "m2_space_023": {"M2.e": (1, 1)},
    "m2_space_025": {"M2.e": (1, 0)},
    "m2_space_023_mirrored": {"M2.e": (1, 1)},
    "m2_not_wide_023": {"M2.e": (0, 0)},
    "m2_just_wide_023": {"M2.e": (1, 1)},
    "m2_run_09": {"M2.e": (1, 0)},
    "m2_run_11": {"M2.e": (1, 1)},
    "m1_space_021": {"M1.e": (1, 1)},
    "m1_space_023": {"M1.e": (1, 0)},
    "m5_space_023": {"M5.e": (1, 1)},
    "m3_very_wide_055": {"M3.e": (1, 0), "M3.f": (1, 1)},
    "m3_very_wide_065": {"M3.e": (1, 0), "M3.f": (1, 0)},
    "tm2_space_45": {"TM2.bR": (1, 1)},
    "tm2_space_55": {"TM2.bR": (1, 0)},
    "tm2_run_40": {"TM2.bR": (1, 0)},
}
ALL_RULES = ["LU.b", "TM2.bR"] + [f"M{n}.{kind}" for n in range(1, 6) for kind in "ef"]


def has_klayout(python):
    return python and shutil.which(python) and subprocess.run(
        [python, "-c", "import klayout.db"], capture_output=True).returncode == 0


@pytest.fixture(scope="module")
def python():
    # The system Python may lack the klayout module, so look for one that has it.
    for candidate in [sys.executable, os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python3", "python3"]:
        if has_klayout(candidate):
            return candidate
    pytest.fail("no Python with the klayout module: set PYTHON_EXE to one")


@pytest.fixture(scope="module")
def layouts(python, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    subprocess.run([python, str(CASES), str(folder)], check=True)
    return folder


def measure(python, path):
    result = subprocess.run([python, str(RULES), str(path)], capture_output=True, text=True)
    figures = {match.group(1): (int(match.group(2)), int(match.group(3))) for match in
               re.finditer(r"^(\S+)  measured (\d+)  violations (\d+)", result.stdout, re.M)}
    return result, figures


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_known_answer(python, layouts, case):
    result, figures = measure(python, layouts / f"{case}.gds")
    assert sorted(figures) == sorted(ALL_RULES), result.stdout + result.stderr
    for rule in ALL_RULES:
        expected = EXPECTED[case].get(rule)
        if expected:
            assert figures[rule] == expected, f"{rule}: {result.stdout}"
        else:
            assert figures[rule][1] == 0, f"{rule}: {result.stdout}"
    violations = sum(violations for _, violations in figures.values())
    assert result.returncode == (1 if violations else 0)


def test_no_nplus_outside_a_well_is_said(python, layouts):
    result, _ = measure(python, layouts / "lu_in_well.gds")
    assert "no N+ area outside a well" in result.stdout


def test_missing_layout_fails(python, tmp_path):
    result, figures = measure(python, tmp_path / "absent.gds")
    assert result.returncode != 0 and not figures
    assert "no layout" in result.stderr


def test_garbled_layout_fails(python, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03 not a stream")
    result, figures = measure(python, garbled)
    assert result.returncode != 0 and not figures
    assert "cannot read" in result.stderr
