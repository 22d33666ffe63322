"""The signal path from the pins to IOUT, built from the block parameters."""

import numpy as np

from model import translinear

SURFACE_AMPLITUDES = [1e-8, 2e-8, 3e-8, 5e-8, 7e-8, 1e-7, 2e-7, 3e-7, 5e-7, 7e-7, 1e-6, 1.4e-6]


def at_angle(amplitude, angle_deg):
    """Channel currents of two inputs at one angle."""
    angle = np.radians(angle_deg)
    return [amplitude * np.cos(angle), amplitude * np.sin(angle)]


def along_diagonal(amplitude, count):
    """Channel currents of count inputs along (1, 1, ...), each amplitude / sqrt(count)."""
    return [amplitude / np.sqrt(count)] * count


def input_path(p, current, leak):
    """Loop current of one channel: the DAC's leakage, the pin mirror and the return."""
    current = current + leak
    current *= translinear.mirror_gain(p.vdd - p.v_a(current), p.vdd - p.v_ad(current), p.early_pin(current))
    current *= translinear.mirror_gain(p.v_q(current), p.v_qd(current), p.early_return(current))
    return current


def output_current(p, currents):
    """Iout for the pin currents, one channel each: input paths, core, copy and cascode."""
    if len(currents) > len(p.leak_pins):
        raise ValueError(f"{len(currents)} channels, but the DAC's leakage is known at {len(p.leak_pins)} pins")
    loop_currents = [input_path(p, current, leak) for current, leak in zip(currents, p.leak_pins)]
    i0, vsg_m0 = translinear.core(loop_currents, p.loop, p.vdd, p.v_dc, p.early_mc, m0_vsg(p))
    return translinear.output_copy(i0, vsg_m0, p.loop, p.vdd, p.v_o1, p.early_mo) + p.leak_out


def m0_vsg(p):
    """M0's VSG at the drain voltage that its cascode gives it."""
    return lambda current: translinear.cascoded_vsg(p.loop, current, p.vdd - p.v_dm0(current),
                                                    p.early_m0(current))


def loop_operating_points(p, amplitude, count=2):
    """Inversion coefficient and VSD/UT of the loop devices along (1, 1, ...) with count
    inputs, 45 degrees for two."""
    i1 = amplitude / np.sqrt(count)
    i0, vsg_m0 = translinear.core([i1] * count, p.loop, p.vdd, p.v_dc, p.early_mc, m0_vsg(p))
    vsg_b = p.loop.diode_vsg(i1)
    vsd = {"MB": vsg_b, "MA": vsg_b, "M0": p.vdd - p.v_dm0(i0), "MC": p.vdd - vsg_m0 - p.v_dc(i0),
           "MO": p.vdd - p.v_o1(i0)}
    current = {"MB": i1, "MA": i1, "M0": i0, "MC": i0 / count, "MO": i0}
    return {name: (current[name] / p.loop.ispec, vsd[name] / p.loop.ut) for name in vsd}


def error_pct(p, amplitude, angle_deg):
    return 100.0 * (output_current(p, at_angle(amplitude, angle_deg)) / amplitude - 1.0)


def surface(p, name):
    """Error over angle and amplitude, from the model alone."""
    angles = list(range(0, 91, 5))
    lines = [f"corner {name}", "amplitude_na " + " ".join(f"{a:>6d}" for a in angles)]
    for amplitude in SURFACE_AMPLITUDES:
        errors = " ".join(f"{error_pct(p, amplitude, a):+6.2f}" for a in angles)
        lines.append(f"{amplitude * 1e9:12.0f} {errors}")
    return "\n".join(lines) + "\n"
