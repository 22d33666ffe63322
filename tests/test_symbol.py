"""xschem symbol of the top level against the subcircuit in cells/ditvecmag.sp"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views"
SCHEMATIC = ROOT / "tests" / "cases" / "ditvecmag_symbol.sch"

DIRECTIONS = {"VDD": "inout", "VSS": "inout", "IOUT": "out", "IOUT_PAD": "out", "CMP": "out"}


def subcircuit():
    for line in (ROOT / "cells" / "ditvecmag.sp").read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt":
            return words[1], words[2:]
    pytest.fail("cells/ditvecmag.sp has no .subckt line")


def netlist(tmp_path):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    assert rcfile.is_file(), f"no {rcfile}"

    # xschem writes no netlist unless HOME holds a .xschem folder.
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    out = tmp_path / "netlist"
    out.mkdir()
    run = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "-o", str(out), "--rcfile", str(rcfile),
         "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{VIEWS}", str(SCHEMATIC)],
        cwd=tmp_path, env=dict(os.environ, HOME=str(home)), capture_output=True, text=True)

    spice = out / (SCHEMATIC.stem + ".spice")
    assert spice.is_file() and spice.stat().st_size > 0, (
        f"xschem wrote no netlist (exit {run.returncode})\n{run.stdout}\n{run.stderr}")
    return spice.read_text()


def instance_line(text, name):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, f"{len(found)} lines for {name} in the netlist:\n{text}"
    return found[0]


def test_netlisted_pins_follow_subckt(tmp_path):
    name, ports = subcircuit()
    words = instance_line(netlist(tmp_path), "x1")
    assert words[-1] == name
    assert words[1:-1] == ports


def test_symbol_pins_and_directions():
    name, ports = subcircuit()
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=(\S+)\}$",
                      (VIEWS / f"{name}.sym").read_text(), flags=re.MULTILINE)
    assert [pin for pin, _ in pins] == ports
    for pin, direction in pins:
        assert direction == DIRECTIONS.get(pin, "in"), pin
