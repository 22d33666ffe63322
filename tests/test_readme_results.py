"""scripts/readme_results.py on a made-up specification and sign-off run with a known answer."""

import importlib.util
import shutil
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "readme_results"
spec = importlib.util.spec_from_file_location("readme_results", ROOT / "scripts" / "readme_results.py")
readme_results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(readme_results)
Line = readme_results.Line

CONFIG = CASE / "config.toml"
LINES = [
    Line("magnitude error", ("error_range",)),
    Line("magnitude error, stretch", ("error_range_stretch",)),
    Line("start-up", ("startup",), decimals=1),
    Line("supply current", ("supply_current",)),
    Line("sequencer", ("logic_bench", "logic_reset"), limit="{0} failures, {1} unknown bits", value="{0}, {1}"),
    Line("window high margin, {samples} samples", ("window_high_margin",)),
    Line("supply current in power-down, typical", ("pd_current_typical",)),
    Line("supply current in power-down", ("pd_current",), decimals=1, note="model"),
]


@pytest.fixture
def run(tmp_path):
    """A copy of the case's run folder, README and datasheet, to be written over."""
    folder = tmp_path / "spec"
    folder.mkdir()
    for name in ("values.csv", "table.md"):
        shutil.copy(CASE / name, folder / name)
    readme = tmp_path / "README.md"
    shutil.copy(CASE / "readme_case.md", readme)
    datasheet = tmp_path / "datasheet.rst"
    shutil.copy(CASE / "datasheet_case.rst", datasheet)
    return folder / "values.csv", readme, datasheet


def write(values, readme, datasheet=None):
    readme_results.write(values, readme, CONFIG, LINES, datasheet)


def region(text, begin=readme_results.BEGIN, end=readme_results.END):
    return text.split(begin)[1].split(end)[0].strip()


def reorder(values, names):
    """The lines of the named rows in reverse order, every other line in place."""
    lines = values.read_text().splitlines()
    moved = [line for line in lines if line.split(",")[0] in names]
    spots = [number for number, line in enumerate(lines) if line.split(",")[0] in names]
    for number, line in zip(spots, reversed(moved)):
        lines[number] = line
    values.write_text("\n".join(lines) + "\n")


def test_known_answer(run):
    values, readme, datasheet = run
    write(values, readme, datasheet)
    text = readme.read_text()
    assert region(text) == (CASE / "expected.md").read_text().strip()
    assert text.startswith("# ditvecmag\n\nText above the table.\n")
    assert text.endswith("\nText below the table.\n")
    text = datasheet.read_text()
    assert region(text, readme_results.BEGIN_RST, readme_results.END_RST) == (CASE / "expected.rst").read_text().strip()
    assert text.startswith("ditvecmag datasheet\n===================\n\nText above the table.\n")
    assert text.endswith("\nText below the table.\n")


def test_worst_values_in_both_orders(run):
    # a least-is-worst row and a greatest-is-worst row, each with the worst first and last
    values, readme, _ = run
    write(values, readme)
    before = readme.read_text()
    reorder(values, {"window_high_margin", "startup"})
    write(values, readme)
    assert readme.read_text() == before
    lines = region(before).splitlines()
    high = next(line for line in lines if "(window_high_margin)" in line)
    start = next(line for line in lines if "(startup)" in line)
    assert "| 0.65 % | 0.26 % | 0.54 % |" in high
    assert "| 23.2 us | 32.0 us | 10.0 us |" in start


def test_garbled_value_fails_and_leaves_both_files(run):
    values, readme, datasheet = run
    shutil.copy(CASE / "garbled_values.csv", values)
    before = readme.read_text(), datasheet.read_text()
    with pytest.raises(readme_results.Failure, match=r"line 3: the value '1,9914' of row error_range is not a number"):
        write(values, readme, datasheet)
    assert (readme.read_text(), datasheet.read_text()) == before


def test_missing_row_fails(run):
    values, readme, _ = run
    lines = [line for line in values.read_text().splitlines() if not line.startswith("window_high_margin,")]
    values.write_text("\n".join(lines) + "\n")
    before = readme.read_text()
    with pytest.raises(readme_results.Failure, match="no row window_high_margin"):
        write(values, readme)
    assert readme.read_text() == before


def test_row_in_no_line_fails(run):
    values, readme, _ = run
    with pytest.raises(readme_results.Failure, match="row pd_current is in no line"):
        readme_results.write(values, readme, CONFIG, LINES[:-1])


@pytest.mark.parametrize("name", ["values.csv", "table.md"])
def test_missing_file_fails(run, name, capsys):
    values, readme, datasheet = run
    (values.parent / name).unlink()
    before = readme.read_text()
    arguments = [str(values), "--readme", str(readme), "--datasheet", str(datasheet), "--config", str(CONFIG)]
    assert readme_results.main(arguments) == 1
    assert name in capsys.readouterr().err
    assert readme.read_text() == before


def test_file_without_markers_fails(run):
    values, readme, datasheet = run
    readme.write_text("# ditvecmag\n\nno table here\n")
    with pytest.raises(readme_results.Failure, match="must hold the line"):
        write(values, readme)
    readme.write_text((CASE / "readme_case.md").read_text())
    datasheet.write_text("ditvecmag datasheet\n===================\n\nno table here\n")
    before = readme.read_text()
    with pytest.raises(readme_results.Failure, match="must hold the line"):
        write(values, readme, datasheet)
    assert readme.read_text() == before


def test_project_files_have_one_table_region():
    text = (ROOT / "README.md").read_text()
    assert text.count(readme_results.BEGIN) == 1 and text.count(readme_results.END) == 1
    text = (ROOT / "doc" / "datasheet.rst").read_text()
    assert text.count(readme_results.BEGIN_RST) == 1 and text.count(readme_results.END_RST) == 1


def test_project_rows_each_in_one_line():
    rows, _ = readme_results.read_config(readme_results.CONFIG)
    listed = [name for line in readme_results.LINES for name in line.rows]
    assert sorted(listed) == sorted(rows)
