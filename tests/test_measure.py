"""Tests of the step-response measurement on signals with a known answer."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "measure.py"


def exponential_step(initial, final, tau, start=10e-6, stop=100e-6, step=10e-9):
    time = np.arange(0, stop + step / 2, step)
    signal = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, signal


def ring_peak(tau, period):
    """Largest excursion of -exp(-t/tau) cos(2 pi t/period), at tan(w t) = -1/(w tau)."""
    omega = 2 * math.pi / period
    peak = (math.pi - math.atan(1 / (omega * tau))) / omega
    return -math.exp(-peak / tau) * math.cos(omega * peak)


def write(path, time, signal, header="time iout"):
    lines = [header] + [f"{t:.10e} {y:.10e}" for t, y in zip(time, signal)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_settling_of_a_falling_exponential():
    # 1 uA to 100 nA with tau = 2 us: within 1 % of 100 nA after tau * ln(900 nA / 1 nA)
    time, signal = exponential_step(1e-6, 1e-7, 2e-6)
    expected = 2e-6 * math.log(0.9 / 0.001)
    assert measure.settling_time(time, signal, 10e-6, 100e-6) == pytest.approx(expected, rel=0.01)


def test_settling_of_a_rising_exponential():
    time, signal = exponential_step(1e-7, 1e-6, 1e-6)
    expected = 1e-6 * math.log(0.9 / 0.01)
    assert measure.settling_time(time, signal, 10e-6, 100e-6) == pytest.approx(expected, rel=0.01)


def test_overshoot_of_a_ringing_step_in_both_directions():
    time = np.arange(0, 100e-6, 10e-9)
    ring = np.exp(-(time - 10e-6) / 3e-6) * np.cos(2 * np.pi * (time - 10e-6) / 8e-6)
    falling = np.where(time < 10e-6, 1.0, 0.1 + 0.9 * ring)
    rising = np.where(time < 10e-6, 0.1, 1.0 - 0.9 * ring)
    expected = 100 * ring_peak(3e-6, 8e-6)
    assert measure.overshoot(time, falling, 10e-6, 100e-6) == pytest.approx(expected, rel=0.02)
    assert measure.overshoot(time, rising, 10e-6, 100e-6) == pytest.approx(expected, rel=0.02)


def test_monotonic_step_has_no_overshoot():
    time, signal = exponential_step(1e-6, 1e-7, 2e-6)
    assert measure.overshoot(time, signal, 10e-6, 100e-6) == 0


def test_worst_overshoot_is_taken_in_either_order(tmp_path):
    time = np.arange(0, 200e-6, 10e-9)
    small = np.exp(-(time - 10e-6) / 3e-6) * np.cos(2 * np.pi * (time - 10e-6) / 8e-6)
    large = np.exp(-(time - 110e-6) / 6e-6) * np.cos(2 * np.pi * (time - 110e-6) / 8e-6)
    signal = np.where(time < 10e-6, 1.0, np.where(time < 110e-6, 0.1 + 0.9 * small, 1.0 - 0.9 * large))
    path = write(tmp_path / "two.txt", time, signal)
    first = run(path, "iout", "--step", "10e-6,110e-6", "--step", "110e-6,end", "--overshoot")
    second = run(path, "iout", "--step", "110e-6,end", "--step", "10e-6,110e-6", "--overshoot", "--settle-step", "1")
    expected = 100 * ring_peak(6e-6, 8e-6)
    for done in (first, second):
        assert done.returncode == 0, done.stderr
        figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
        assert float(figures["overshoot_pct"]) == pytest.approx(expected, rel=0.02)
    assert first.stdout.split("\n")[0] == second.stdout.split("\n")[0]


def test_command_prints_figures_in_microseconds(tmp_path):
    time, signal = exponential_step(1e-6, 1e-7, 2e-6)
    done = run(write(tmp_path / "step.txt", time, signal), "iout", "--step", "10e-6,end")
    assert done.returncode == 0, done.stderr
    value = float(done.stdout.split("=")[1])
    assert value == pytest.approx(1e6 * 2e-6 * math.log(0.9 / 0.001), rel=0.01)


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.txt", "iout", "--step", "10e-6,end")
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_garbled_line_fails(tmp_path):
    time, signal = exponential_step(1e-6, 1e-7, 2e-6)
    path = write(tmp_path / "step.txt", time, signal)
    path.write_text(path.read_text().replace("\n", "\nnot a number\n", 5).replace("not a number\n", "", 4))
    done = run(path, "iout", "--step", "10e-6,end")
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_missing_column_and_header_fail(tmp_path):
    time, signal = exponential_step(1e-6, 1e-7, 2e-6)
    assert run(write(tmp_path / "a.txt", time, signal), "iref", "--step", "10e-6,end").returncode != 0
    assert run(write(tmp_path / "b.txt", time, signal, header=""), "iout", "--step", "10e-6,end").returncode != 0


def test_window_outside_the_run_fails(tmp_path):
    time, signal = exponential_step(1e-6, 1e-7, 2e-6)
    assert run(write(tmp_path / "c.txt", time, signal), "iout", "--step", "150e-6,end").returncode != 0


def test_signal_still_moving_at_the_end_fails():
    time, signal = exponential_step(1e-6, 1e-7, 50e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, signal, 10e-6, 30e-6)


def figures_of(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


# The rise's envelope leaves the 1 % band of 1.4 at 4.53 us, and its last excursion outside
# the band lies within half a period (2 us) before that.
RISE_US = math.log(1.3 / 0.014)


def two_steps(tmp_path):
    """A plain fall with tau = 2 us at 10 us, then a rise at 110 us that rings with tau = 1 us."""
    time = np.arange(0, 200e-6, 10e-9)
    fall = np.exp(-(time - 10e-6) / 2e-6)
    ring = np.exp(-(time - 110e-6) / 1e-6) * np.cos(2 * np.pi * (time - 110e-6) / 4e-6)
    signal = np.where(time < 10e-6, 1.0, np.where(time < 110e-6, 0.1 + 0.9 * fall, 1.4 - 1.3 * ring))
    return write(tmp_path / "steps.txt", time, signal)


def test_labelled_steps_print_their_own_figures_in_either_order(tmp_path):
    path = two_steps(tmp_path)
    fall_us = 1e6 * 2e-6 * math.log(0.9 / 0.001)
    rise_overshoot = 100 * ring_peak(1e-6, 4e-6)
    first = figures_of(run(path, "iout", "--step", "10e-6,110e-6,fall", "--step", "110e-6,end,rise", "--overshoot"))
    second = figures_of(run(path, "iout", "--step", "110e-6,end,rise", "--step", "10e-6,110e-6,fall", "--overshoot"))
    for figures in (first, second):
        assert figures["settle_fall_us"] == pytest.approx(fall_us, rel=0.01)
        assert figures["overshoot_fall_pct"] == pytest.approx(0, abs=1e-6)
        assert figures["overshoot_rise_pct"] == pytest.approx(rise_overshoot, rel=0.02)
        assert figures["overshoot_pct"] == pytest.approx(rise_overshoot, rel=0.02)
        assert RISE_US - 2 < figures["settle_rise_us"] <= RISE_US
    assert first["settle_us"] == pytest.approx(fall_us, rel=0.01)
    assert second["settle_us"] == pytest.approx(second["settle_rise_us"])


def test_settle_step_picks_its_window(tmp_path):
    path = two_steps(tmp_path)
    fall = figures_of(run(path, "iout", "--step", "10e-6,110e-6", "--step", "110e-6,end"))
    rise = figures_of(run(path, "iout", "--step", "10e-6,110e-6", "--step", "110e-6,end", "--settle-step", "1"))
    assert fall["settle_us"] == pytest.approx(1e6 * 2e-6 * math.log(0.9 / 0.001), rel=0.01)
    assert RISE_US - 2 < rise["settle_us"] <= RISE_US
    assert list(fall) == ["settle_us"]


@pytest.mark.parametrize("steps", [
    ["10e-6"],
    ["10e-6,110e-6,fall,more"],
    ["10e-6,110e-6,Fall"],
    ["10e-6,110e-6,fall", "110e-6,end,fall"],
    ["10e-6,1.1e-4x"],
])
def test_garbled_step_fails(tmp_path, steps):
    arguments = [item for step in steps for item in ("--step", step)]
    done = run(two_steps(tmp_path), "iout", *arguments)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_settle_step_beyond_the_windows_fails(tmp_path):
    done = run(two_steps(tmp_path), "iout", "--step", "10e-6,110e-6", "--settle-step", "1")
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_any_step_still_moving_fails_the_run(tmp_path):
    # the fall settles; the rise is cut off 3 us after its edge, while it still rings
    done = run(two_steps(tmp_path), "iout", "--step", "10e-6,110e-6", "--step", "110e-6,113e-6,rise", "--overshoot")
    assert done.returncode != 0
    assert "=" not in done.stdout
