"""The model's relations against known answers, and its handling of broken simulations."""

import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import bench, devices, spice, translinear  # noqa: E402

UT = devices.thermal_voltage(27.0)


def weak_inversion_device():
    # A huge specific current keeps every current deep in weak inversion, and a high
    # threshold keeps each diode far from its own non-saturation.
    return devices.Device(vt0=2.0, n=1.3, ispec=1.0, ut=UT)


@pytest.mark.parametrize("i1, i2", [(1e-8, 0.0), (3e-8, 4e-8), (2e-7, 2e-7), (0.0, 5e-8)])
def test_ideal_devices_give_the_vector_length(i1, i2):
    device = weak_inversion_device()
    vdd = 20.0
    i0, vsg_m0 = translinear.core(i1, i2, device, vdd, lambda i: 0.0, lambda i: np.inf)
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
        bench.rows({"other": [[1.0, 2.0]]}, "diodes", 4)


def test_garbled_lines_fail():
    parsed = spice.parse("diodes 1e-9 0.9 0.8 0.2\ndiodes 2e-9 0.9 nan-ish\n")
    with pytest.raises(spice.SimulationError):
        bench.rows(parsed, "diodes", 4)


def test_curve_refuses_values_that_are_not_finite():
    with pytest.raises(spice.SimulationError):
        bench.Curve([1e-9, 1e-8], [0.5, float("nan")])


def run_deck(tmp_path, monkeypatch, text):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.sp").write_text(text)
    monkeypatch.setattr(spice, "DECKS", decks)
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return spice.run("broken", "broken", {}, tmp_path / "run")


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
