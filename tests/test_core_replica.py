"""scripts/core_replica.py against small netlists with a known answer."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("core_replica", ROOT / "scripts" / "core_replica.py")
core_replica = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core_replica)

NETLIST = """* two devices
.subckt other A B
XMX A A B B sg13_lv_pmos w=1u l=1u
.ends other
.subckt tlcore VDD Q1 N0
* diode
XM0 N0 N0 VDD VDD sg13_lv_pmos w=45u l=4.5u ng=6
XMC1 DC Q1 N0 N0 sg13_lv_pmos w=45u l=4.5u ng=6
.ends tlcore
"""


def test_replica_copies_nets_and_sizes():
    text = core_replica.replica(NETLIST)
    assert "xrm0 r_n0 r_n0 r_vdd r_vdd sg13_lv_pmos w=45u l=4.5u ng=6" in text
    assert "xrmc1 r_dc r_q1 r_n0 r_n0 sg13_lv_pmos w=45u l=4.5u ng=6" in text
    assert "xrmx" not in text
    sources = [line for line in text.splitlines() if line.startswith("vr_")]
    assert sources == ["vr_dc r_dc 0 0", "vr_n0 r_n0 0 0", "vr_q1 r_q1 0 0", "vr_vdd r_vdd 0 0"]


def test_no_core_fails():
    with pytest.raises(ValueError):
        core_replica.replica(".subckt other A\nXMX A A A A sg13_lv_pmos\n.ends\n")


def test_short_line_fails():
    with pytest.raises(ValueError):
        core_replica.replica(".subckt tlcore A\nXMX A A\n.ends\n")


def test_committed_replica_is_current():
    committed = (ROOT / "benches" / "core_replica.sp").read_text()
    assert committed == core_replica.replica((ROOT / "cells" / "tlcore.sp").read_text())
