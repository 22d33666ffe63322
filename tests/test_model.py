"""The model's relations against known answers, and its handling of broken simulations."""

import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks, budget, circuit, devices, spice, transistors, translinear  # noqa: E402

UT = devices.thermal_voltage(27.0)


def weak_inversion_device():
    # A huge specific current keeps every current deep in weak inversion, and a high
    # threshold keeps each diode far from its own non-saturation.
    return devices.Device(vt0=2.0, n=1.3, ispec=1.0, ut=UT)


@pytest.mark.parametrize("i1, i2", [(1e-8, 0.0), (3e-8, 4e-8), (2e-7, 2e-7), (0.0, 5e-8)])
def test_ideal_devices_give_the_vector_length(i1, i2):
    device = weak_inversion_device()
    vdd = 20.0
    i0, vsg_m0 = translinear.core([i1, i2], device, vdd, lambda i: 0.0, lambda i: np.inf)
    out = translinear.output_copy(i0, vsg_m0, device, vdd, lambda i: 0.0, lambda i: np.inf)
    assert i0 == pytest.approx(np.hypot(i1, i2), rel=1e-7)
    assert out == pytest.approx(np.hypot(i1, i2), rel=1e-7)


def test_slope_and_specific_current_from_a_synthetic_curve():
    n, ispec = 1.27, 8e-7
    current = np.geomspace(1e-9, 2e-6, 40)
    gm = current * devices.gm_over_id(current / ispec, n, UT)
    fitted_n, fitted_ispec = devices.fit_slope_and_specific_current(current, gm, UT)
    assert fitted_n == pytest.approx(n, rel=0.01)
    assert fitted_ispec == pytest.approx(ispec, rel=0.05)


def test_threshold_from_a_synthetic_diode():
    device = devices.Device(vt0=0.36, n=1.2, ispec=2e-6, ut=UT)
    current = np.geomspace(1e-9, 1e-6, 12)
    vsg = [device.diode_vsg(i) for i in current]
    assert devices.fit_threshold(current, vsg, 1.2, 2e-6, UT) == pytest.approx(0.36, abs=1e-5)


def test_early_voltage_from_a_synthetic_pair():
    early, vsg, vsd = 35.0, 0.3, 0.5
    forward = 1e-7
    at_diode = forward * (1 - np.exp(-vsg / UT))
    at_drain = forward * (1 + (vsd - vsg) / early) * (1 - np.exp(-vsd / UT))
    assert devices.early_voltage(at_drain, at_diode, vsd, vsg, UT) == pytest.approx(early, rel=1e-6)


def test_mirror_gain_halves_with_half_the_early_voltage():
    assert translinear.mirror_gain(0.6, 0.4, 20.0) - 1 == pytest.approx(2 * (translinear.mirror_gain(0.6, 0.4, 40.0) - 1))


def test_loop_mismatch_is_eq_8_37():
    # four devices of 1 mV each at 1/(n UT): sigma = sqrt(4) mV / (n UT)
    terms = [1e-3 / (1.3 * UT)] * 4
    assert translinear.loop_mismatch(terms) == pytest.approx(2e-3 / (1.3 * UT))


def test_missing_lines_fail():
    with pytest.raises(spice.SimulationError):
        blocks.rows({"other": [[1.0, 2.0]]}, "diodes", 4)


def test_garbled_lines_fail():
    parsed = spice.parse("diodes 1e-9 0.9 0.8 0.2\ndiodes 2e-9 0.9 nan-ish\n")
    with pytest.raises(spice.SimulationError):
        blocks.rows(parsed, "diodes", 4)


def test_curve_refuses_values_that_are_not_finite():
    with pytest.raises(spice.SimulationError):
        blocks.Curve([1e-9, 1e-8], [0.5, float("nan")])


def run_deck(tmp_path, monkeypatch, text):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.sp").write_text(text)
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return spice.run("broken", "broken", {}, tmp_path / "run", decks=decks)


def test_a_run_that_stops_early_fails(tmp_path, monkeypatch):
    deck = "* stops before its last line\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"value $&v(a)\"\nquit 1\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        run_deck(tmp_path, monkeypatch, deck)


def test_a_run_with_an_error_fails(tmp_path, monkeypatch):
    deck = "* unknown node\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"value $&v(nowhere)\"\necho \"broken done\"\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        run_deck(tmp_path, monkeypatch, deck)


def test_an_unfilled_field_fails(tmp_path, monkeypatch):
    deck = "* field\n.include {{header}}\n.control\necho \"broken done\"\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        run_deck(tmp_path, monkeypatch, deck)


def test_window_terms_count_cells_and_scale_by_the_margin_ratio():
    path = {"pin pairs": 0.0, "returns": 0.0, "core loops": 0.0, "M0": 0.0, "copy": 0.0}
    cell = 0.02
    low, high = translinear.window_terms(path, cell, [23, 23], 31, 3)
    low_ratio, high_ratio = np.sqrt(2) * 23 / 31, np.sqrt(2) * 23 / 34
    # two channels of 23 cells, each at weight 1/2
    assert low["DAC channels"] == pytest.approx(low_ratio * cell / np.sqrt(46))
    assert low["low reference"] == pytest.approx(low_ratio * cell / np.sqrt(31))
    assert low["high addition"] == 0.0
    # the high reference is 34 cells in all, 31 of them shared with the low one
    assert translinear.quadrature({k: high[k] for k in ("low reference", "high addition")}) == \
        pytest.approx(high_ratio * cell / np.sqrt(34))
    assert high["high addition"] == pytest.approx(high_ratio * cell * np.sqrt(3) / 34)


def test_window_terms_halve_with_four_times_the_cells():
    path = {"copy": 0.0}
    low, _ = translinear.window_terms(path, 0.02, [23, 23], 31, 3)
    wide, _ = translinear.window_terms(path, 0.02, [92, 92], 124, 12)
    assert wide["DAC channels"] == pytest.approx(low["DAC channels"] / 2)
    assert wide["low reference"] == pytest.approx(low["low reference"] / 2)


def test_window_terms_carry_the_signal_path():
    path = {"copy": 0.01}
    low, high = translinear.window_terms(path, 0.0, [23, 23], 31, 3)
    assert low["copy"] == pytest.approx(np.sqrt(2) * 23 / 31 * 0.01)
    assert high["copy"] == pytest.approx(np.sqrt(2) * 23 / 34 * 0.01)


def test_vector_length_terms_at_45_degrees():
    # only the pin pairs mismatch: each channel at weight 1/2, so p / sqrt(2) in all
    terms = translinear.vector_length_terms([1.0, 1.0], [[0, 0, 0]] * 2, 0.0, 0.0, [(0.01, 0.0)] * 2)
    assert terms["pin pairs"] == pytest.approx(0.01 / np.sqrt(2))
    assert terms["returns"] == 0.0
    # M0 at weight 1/2 and the copy in full, at any angle
    currents = [np.cos(0.3), np.sin(0.3)]
    terms = translinear.vector_length_terms(currents, [[0, 0, 0]] * 2, 0.004, 0.003, [(0, 0)] * 2)
    assert terms["M0"] == pytest.approx(0.002)
    assert terms["copy"] == pytest.approx(0.003)


DAC = """.subckt testdac VDD VSS IN1 IN2 IN3 IREF
Xu11 IN1 IN3 VDD GA GC GB G CAS VSS testdac_cells3 n=23 nc=2
Xur1 IREF VDD GC GD G CAS VSS testdac_cells n=31 nc=3
.ends testdac
.subckt testdac_cells OUT DUMP GA GB G CAS VSS n=23 nc=2
XmU S G VSS VSS sg13_hv_nmos w={n*0.5u} l=120u ng={n}
.ends testdac_cells
"""


def test_dac_groups_and_cell_area_from_a_netlist():
    # a channel group of testdac_cells3 is named by its first output
    assert blocks.dac_groups(DAC) == [("xu11", "in1", 23), ("xur1", "iref", 31)]
    assert blocks.dac_cell_area_um2(DAC) == pytest.approx(60.0)


def test_a_cell_width_that_cannot_be_read_fails():
    with pytest.raises(spice.SimulationError):
        blocks.dac_cell_area_um2(DAC.replace("w={n*0.5u}", "w=11.5u"))
    with pytest.raises(spice.SimulationError):
        blocks.dac_groups(DAC.replace(" n=23 nc=2\nXur1", " nc=2\nXur1"))


# three inputs on one M0

@pytest.mark.parametrize("currents, length", [
    ((2e-8, 3e-8, 6e-8), 7e-8),
    ((1e-8, 4e-8, 8e-8), 9e-8),
    ((2e-7, 1e-7, 2e-7), 3e-7),
    ((0.0, 0.0, 5e-8), 5e-8),
    ((1e-8, 2e-8, 2e-8, 4e-8), 5e-8),
])
def test_loops_on_one_m0_give_the_vector_length(currents, length):
    device = weak_inversion_device()
    vdd = 20.0
    i0, vsg_m0 = translinear.core(currents, device, vdd, lambda i: 0.0, lambda i: np.inf)
    out = translinear.output_copy(i0, vsg_m0, device, vdd, lambda i: 0.0, lambda i: np.inf)
    assert i0 == pytest.approx(length, rel=1e-7)
    assert out == pytest.approx(length, rel=1e-7)


@pytest.mark.parametrize("currents", [
    (1e-8, float("nan"), 2e-8), (1e-8, -2e-8, 2e-8), (0.0, 0.0, 0.0), (), ((1e-8, 2e-8), (3e-8, 4e-8)),
])
def test_garbled_loop_currents_fail(currents):
    with pytest.raises(ValueError):
        translinear.core(currents, weak_inversion_device(), 20.0, lambda i: 0.0, lambda i: np.inf)


def flat(value):
    return blocks.Curve([1e-12, 1e-3], [value, value])


def ideal_parameters(leak_pins=(0.0, 0.0, 0.0), loop=None, sigma_loop=0.0):
    """Block parameters of a circuit whose mirrors copy exactly and whose core is ideal."""
    no_early = blocks.EarlyCurve([1e-12, 1e-3], [0.0, 0.0])
    return blocks.Parameters(
        vdd=20.0, loop=loop or weak_inversion_device(), pin_gm_id=flat(1.0), return_gm_id=flat(1.0),
        v_in=flat(19.4), v_a=flat(19.0), v_r=flat(0.5), v_q=flat(1.0), v_ad=flat(19.0), v_qd=flat(1.0),
        v_dc=flat(0.0), v_o1=flat(0.0), v_dm0=flat(0.0), early_pin=no_early, early_return=no_early,
        early_mc=no_early, early_m0=no_early, early_mo=no_early, leak_pins=leak_pins, leak_out=0.0,
        sigma_vt={"loop": sigma_loop, "pin": 0.0, "return": 0.0},
        sigma_beta={"loop": 0.0, "pin": 0.0, "return": 0.0}, fit_error_pct=0.0)


def test_signal_path_gives_the_three_input_length():
    p = ideal_parameters()
    assert circuit.output_current(p, [2e-8, 3e-8, 6e-8]) == pytest.approx(7e-8, rel=1e-6)
    assert circuit.output_current(p, circuit.along_diagonal(3e-7, 3)) == pytest.approx(3e-7, rel=1e-6)


def test_each_channel_keeps_its_own_pin_leakage():
    # 10 nA on pin 3 alone: (2, 3, 5 + 1) gives 7, where any other pin would give 6.56 or 6.16
    p = ideal_parameters(leak_pins=(0.0, 0.0, 1e-8))
    assert circuit.output_current(p, [2e-8, 3e-8, 5e-8]) == pytest.approx(7e-8, rel=1e-6)


def test_more_channels_than_pins_fail():
    with pytest.raises(ValueError):
        circuit.output_current(ideal_parameters(), [1e-8] * 4)


def test_core_budget_is_eq_8_37_for_two_and_three_loops():
    # every loop device and M0 at the same term t: with M0 in every loop the core gives
    # sqrt(10)/4 t for two inputs at 45 degrees and sqrt(8)/4 t for three along (1, 1, 1)
    t = 0.01
    for count, factor in ((2, np.sqrt(10) / 4), (3, np.sqrt(8) / 4)):
        terms = translinear.vector_length_terms([1.0] * count, [[t, t, t]] * count, t, 0.0,
                                                [(0.0, 0.0)] * count)
        assert np.hypot(terms["core loops"], terms["M0"]) == pytest.approx(factor * t)


def test_channel_terms_along_1_1_1():
    # each channel at weight 1/3, so p / sqrt(3) in all, and an idle channel adds nothing
    terms = translinear.vector_length_terms([1.0] * 3, [[0, 0, 0]] * 3, 0.0, 0.0, [(0.01, 0.02)] * 3)
    assert terms["pin pairs"] == pytest.approx(0.01 / np.sqrt(3))
    assert terms["returns"] == pytest.approx(0.02 / np.sqrt(3))
    terms = translinear.vector_length_terms([0.0, 1.0, 0.0], [[0, 0, 0]] * 3, 0.0, 0.0,
                                            [(0.5, 0.5), (0.01, 0.0), (0.5, 0.5)])
    assert terms["pin pairs"] == pytest.approx(0.01)
    assert terms["returns"] == 0.0


def test_a_budget_without_a_channel_for_every_current_fails():
    with pytest.raises(ValueError):
        translinear.vector_length_terms([1.0] * 3, [[0, 0, 0]] * 2, 0.0, 0.0, [(0.0, 0.0)] * 3)


def test_path_budget_along_1_1_1():
    # deep weak inversion, so every loop device has gm/ID = 1/(n UT) and the term t below:
    # core loops t/2, M0 t/2 and the copy t give sqrt(3/2) t along (1, 1, 1), and
    # sqrt(6)/4 t, t/2 and t give sqrt(26)/4 t at 45 degrees
    loop = devices.Device(vt0=2.0, n=1.3, ispec=1e3, ut=UT)
    sigma_loop = 1e-3
    t = sigma_loop / (loop.n * UT)
    p = ideal_parameters(loop=loop, sigma_loop=sigma_loop)
    three = budget.path_terms(p, circuit.along_diagonal(3e-7, 3))
    assert three["core loops"] == pytest.approx(t / 2, rel=1e-6)
    assert budget.sigma_pct(p, circuit.along_diagonal(3e-7, 3)) == pytest.approx(100 * np.sqrt(1.5) * t, rel=1e-6)
    assert budget.sigma_pct(p, circuit.at_angle(3e-7, 45.0)) == pytest.approx(100 * np.sqrt(26) / 4 * t, rel=1e-6)


def test_three_input_points_are_read_with_every_channel():
    lines = "".join(f"point3 {a:g} -{a / 3:g} -{a / 3:g} -{a / 3:g} {a:g}\n" for a in transistors.AMPLITUDES)
    found = transistors.points(spice.parse(lines), "point3", 3)
    assert found.shape == (len(transistors.AMPLITUDES), 5)
    # a garbled value, a missing channel or a missing amplitude fails
    for broken in (lines.replace("point3 3e-08 -1e-08", "point3 3e-08 -1e-0x"),
                   "".join(" ".join(line.split()[:-2] + line.split()[-1:]) + "\n" for line in lines.splitlines()),
                   "".join(lines.splitlines(keepends=True)[:-1])):
        with pytest.raises(spice.SimulationError):
            transistors.points(spice.parse(broken), "point3", 3)
