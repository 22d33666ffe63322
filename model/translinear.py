"""The vector-length loops and the mirrors around them, Charge-Based MOS Transistor Modeling,
section 8.4.3."""

import numpy as np
from scipy.optimize import brentq


def ideal_vector_length(i1, i2):
    """I0 = sqrt(I1^2 + I2^2), eq. 8.41."""
    return np.hypot(i1, i2)


def mirror_gain(v_out, v_in, early):
    """Copy over input of a mirror whose output drain sits at v_out and diode at v_in."""
    return 1.0 + (v_out - v_in) / early


def mc_gate_voltage(vsg_mb, vsg_ma, vsg_m0):
    """VSG of MC from its loop, VSG(MB) + VSG(MA) = VSG(M0) + VSG(MC), eq. 8.33.

    Each device sits in a well on its source, so the non-alternated loop holds as it is.
    """
    return vsg_mb + vsg_ma - vsg_m0


def core(i1, i2, device, vdd, v_dc, early_c, m0_vsg=None):
    """I0 and VSG(M0) of the core for loop currents i1 and i2.

    I0 is the current at which MC1 and MC2 together carry exactly what M0 does
    (I0 = IC1 + IC2, eq. 8.40). v_dc(i0) is the level of DC under its cascode, and
    early_c(i) the Early voltage of MC at its own current. m0_vsg(i0) is M0's VSG at
    its own drain voltage, a plain diode's unless given.
    """
    m0_vsg = m0_vsg or device.diode_vsg
    diodes = [device.diode_vsg(current) if current > 0 else None for current in (i1, i2)]

    def residual(i0):
        vsg_m0 = m0_vsg(i0)
        vsd_c = vdd - vsg_m0 - v_dc(i0)
        total = -i0
        for current, vsg in zip((i1, i2), diodes):
            if vsg is not None:
                vsg_c = mc_gate_voltage(vsg, vsg, vsg_m0)
                total += device.current(vsg_c, vsd_c, early_c(current ** 2 / i0))
        return total

    guess = ideal_vector_length(i1, i2)
    i0 = brentq(residual, 0.3 * guess, 3.0 * guess, xtol=guess * 1e-10)
    return i0, m0_vsg(i0)


def cascoded_vsg(device, current, vsd, early):
    """VSG at which a device whose drain sits at vsd (M0 under its cascode) carries current."""
    return brentq(lambda v: device.current(v, vsd, early) - current, 1e-6,
                  max(device.vt0, 0.0) + 2.0, xtol=1e-12)


def output_copy(i0, vsg_m0, device, vdd, v_o1, early_o):
    """Current of MO1, a copy of M0 whose drain sits at O1, under the output cascode."""
    return float(device.current(vsg_m0, vdd - v_o1(i0), early_o(i0)))


def loop_mismatch(terms):
    """Relative sigma of a loop's lambda, eq. 8.37: terms are gm/ID times the threshold sigma
    of each single device (the book's half pair variance), so that sigma = sqrt(sum terms^2)."""
    return float(np.sqrt(np.sum(np.square(terms))))


def vector_length_terms(angle, loop1, loop2, m0, copy, channel1, channel2):
    """Each group's share of the relative sigma of Iout at one angle, M0 being in both loops
    and the copy's reference.

    loop1 and loop2 hold the terms of MBk, MAk and MCk, m0 and copy those of M0 and MO1, and
    channelk those of the pin pair and return of channel k, as (pin, return). With lambda
    from eq. 8.36, I0^2 = I1^2 / lambda1 + I2^2 / lambda2, so ln I0 moves by -c^2/2
    d(ln lambda1) - s^2/2 d(ln lambda2), and the copy adds M0's shift less that of MO1. M0
    enters both loops against the copy, so its weight is 1 - (c^2 + s^2)/2 = 1/2 at every
    angle. Each channel carries its whole gain error into I_k, with weight c^2 or s^2.
    """
    c2, s2 = np.cos(angle) ** 2, np.sin(angle) ** 2
    return {
        "pin pairs": float(np.hypot(c2 * channel1[0], s2 * channel2[0])),
        "returns": float(np.hypot(c2 * channel1[1], s2 * channel2[1])),
        "core loops": float(np.hypot(c2 / 2 * loop_mismatch(loop1), s2 / 2 * loop_mismatch(loop2))),
        "M0": m0 / 2,
        "copy": float(copy),
    }


def quadrature(terms):
    return float(np.sqrt(np.sum(np.square(list(terms.values())))))


def vector_length_sigma(angle, loop1, loop2, m0, copy, channel1, channel2):
    """Relative sigma of Iout at one angle, the terms of vector_length_terms together."""
    return quadrature(vector_length_terms(angle, loop1, loop2, m0, copy, channel1, channel2))


def window_terms(path, cell, channel_cells, low_cells, added_cells):
    """Each group's share of the sigma of both window margins at 45 degrees.

    path holds the signal path's terms (vector_length_terms), cell the relative sigma of one
    DAC cell, channel_cells the cells that feed each input, low_cells those of the low
    reference and added_cells those that the high reference adds. A group of N identical
    cells has sigma cell / sqrt(N). Each channel enters Iout with weight 1/2, and the high
    reference holds the low one's cells and the added ones in proportion to their counts.
    A margin is ICMP/IREF - 1 or 1 - ICMP/IREF, so each term is scaled by that ratio,
    sqrt(2) times a channel's cells over the reference's.
    """
    dac = float(np.sqrt(sum((cell / np.sqrt(n) / 2) ** 2 for n in channel_cells)))
    high_cells = low_cells + added_cells
    itest_cells = float(np.mean(channel_cells))
    low = dict(path, **{"DAC channels": dac, "low reference": cell / np.sqrt(low_cells),
                        "high addition": 0.0})
    high = dict(path, **{"DAC channels": dac,
                         "low reference": cell * np.sqrt(low_cells) / high_cells,
                         "high addition": cell * np.sqrt(added_cells) / high_cells})
    low_ratio = np.sqrt(2) * itest_cells / low_cells
    high_ratio = np.sqrt(2) * itest_cells / high_cells
    return ({name: low_ratio * value for name, value in low.items()},
            {name: high_ratio * value for name, value in high.items()})
