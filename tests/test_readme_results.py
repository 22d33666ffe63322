"""scripts/readme_results.py on a sign-off run's tables with a known answer."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "readme_results"
spec = importlib.util.spec_from_file_location("readme_results", ROOT / "scripts" / "readme_results.py")
readme_results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(readme_results)

CONFIG = ROOT / "signoff" / "ditvecmag.toml"


@pytest.fixture
def run(tmp_path):
    """A copy of the case's run folder and README, to be written over."""
    folder = tmp_path / "spec"
    shutil.copytree(CASE / "spec", folder)
    readme = tmp_path / "README.md"
    shutil.copy(CASE / "readme_case.md", readme)
    return folder / "values.csv", readme


def region(text):
    return text.split(readme_results.BEGIN)[1].split(readme_results.END)[0].strip()


def reorder(values, names):
    """The lines of the named rows in reverse order, every other line in place."""
    lines = values.read_text().splitlines()
    moved = [line for line in lines if line.split(",")[0] in names]
    spots = [number for number, line in enumerate(lines) if line.split(",")[0] in names]
    for number, line in zip(spots, reversed(moved)):
        lines[number] = line
    values.write_text("\n".join(lines) + "\n")


def test_known_answer(run):
    values, readme = run
    readme_results.write(values, readme, CONFIG)
    text = readme.read_text()
    assert region(text) == (CASE / "expected.md").read_text().strip()
    assert text.startswith("# ditvecmag\n\nText above the table.\n")
    assert text.endswith("\nText below the table.\n")


def test_worst_values_in_both_orders(run):
    # a least-is-worst row and a greatest-is-worst row, each with the worst first and last
    values, readme = run
    readme_results.write(values, readme, CONFIG)
    before = readme.read_text()
    reorder(values, {"window_high_margin", "startup"})
    readme_results.write(values, readme, CONFIG)
    assert readme.read_text() == before
    lines = region(before).splitlines()
    high = next(line for line in lines if "(window_high_margin)" in line)
    start = next(line for line in lines if "(startup)" in line)
    assert "| 0.87 % | 0.53 % | 0.71 % |" in high
    assert "| 8.6 us | 15.6 us | 5.1 us |" in start


def test_garbled_value_fails_and_leaves_the_readme(run):
    values, readme = run
    shutil.copy(CASE / "garbled_values.csv", values)
    before = readme.read_text()
    with pytest.raises(readme_results.Failure, match=r"line 3: the value '1,9914' of row error_range is not a number"):
        readme_results.write(values, readme, CONFIG)
    assert readme.read_text() == before


def test_missing_row_fails(run):
    values, readme = run
    lines = [line for line in values.read_text().splitlines() if not line.startswith("window_high_margin,")]
    values.write_text("\n".join(lines) + "\n")
    before = readme.read_text()
    with pytest.raises(readme_results.Failure, match="no row window_high_margin"):
        readme_results.write(values, readme, CONFIG)
    assert readme.read_text() == before


@pytest.mark.parametrize("name", ["values.csv", "table.md"])
def test_missing_file_fails(run, name, capsys):
    values, readme = run
    (values.parent / name).unlink()
    before = readme.read_text()
    assert readme_results.main([str(values), "--readme", str(readme), "--config", str(CONFIG)]) == 1
    assert name in capsys.readouterr().err
    assert readme.read_text() == before


def test_readme_without_markers_fails(run):
    values, readme = run
    readme.write_text("# ditvecmag\n\nno table here\n")
    with pytest.raises(readme_results.Failure, match="must hold the line"):
        readme_results.write(values, readme, CONFIG)


def test_project_readme_has_one_table_region():
    text = (ROOT / "README.md").read_text()
    assert text.count(readme_results.BEGIN) == 1 and text.count(readme_results.END) == 1
