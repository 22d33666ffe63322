"""scripts/signal_replica.py against small netlists with a known answer."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("signal_replica",
                                              ROOT / "scripts" / "signal_replica.py")
signal_replica = importlib.util.module_from_spec(spec)
spec.loader.exec_module(signal_replica)

TOP = """* top
.subckt ditvecmag VDD VSS IN1
Xcore VDD Q1 N0 tlcore
Xbias VDD VSS bias
.ends ditvecmag
"""

CORE = """* core
.subckt tlcore VDD Q1 N0
XM0 N0 N0 VDD VDD sg13_lv_pmos w=45u l=4.5u ng=6
XMC1 DC Q1 N0 N0 sg13_lv_pmos w=45u l=4.5u ng=6
.ends tlcore
"""


def test_replica_follows_top_and_block_nets():
    text = signal_replica.replica(TOP, [CORE])
    assert "xr_xcore_xm0 r_xdut_n0 r_xdut_n0 r_vdd r_vdd sg13_lv_pmos w=45u l=4.5u ng=6" in text
    # a net inside the block takes the instance's path, a port the top's net
    assert ("xr_xcore_xmc1 r_xdut_xcore_dc r_xdut_q1 r_xdut_n0 r_xdut_n0 sg13_lv_pmos "
            "w=45u l=4.5u ng=6") in text
    followers = [line for line in text.splitlines() if line.startswith("e_")]
    assert followers == ["e_vdd r_vdd 0 vdd 0 1", "e_xdut_n0 r_xdut_n0 0 xdut.n0 0 1",
                         "e_xdut_q1 r_xdut_q1 0 xdut.q1 0 1",
                         "e_xdut_xcore_dc r_xdut_xcore_dc 0 xdut.xcore.dc 0 1"]
    assert "bias" not in text.split("\n\n", 1)[1]


def test_no_top_fails():
    with pytest.raises(ValueError):
        signal_replica.replica(CORE, [CORE])


def test_missing_block_fails():
    with pytest.raises(ValueError):
        signal_replica.replica(TOP, [])


def test_wrong_port_count_fails():
    with pytest.raises(ValueError):
        signal_replica.replica(TOP.replace("Xcore VDD Q1 N0", "Xcore VDD Q1"), [CORE])


def test_committed_replica_is_current():
    committed = (ROOT / "benches" / "signal_replica.sp").read_text()
    assert committed == signal_replica.build()
