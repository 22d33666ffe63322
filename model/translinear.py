"""The vector-length loops and the mirrors around them, Charge-Based MOS Transistor Modeling,
section 8.4.3."""

import numpy as np
from scipy.optimize import brentq


def ideal_vector_length(currents):
    """I0 = sqrt(sum of Ik^2), eq. 8.41 for any number of loops on one M0."""
    return float(np.hypot.reduce(np.asarray(currents, dtype=float)))


def loop_currents(currents):
    """The loop currents as floats, refused unless each is finite and not negative and one
    at least is positive."""
    values = np.asarray(currents, dtype=float)
    if values.ndim != 1 or not values.size or not np.all(np.isfinite(values)) or np.any(values < 0) \
            or not np.any(values > 0):
        raise ValueError(f"loop currents must be finite, not negative and not all zero: {currents!r}")
    return [float(v) for v in values]


def mirror_gain(v_out, v_in, early):
    """Copy over input of a mirror whose output drain sits at v_out and diode at v_in."""
    return 1.0 + (v_out - v_in) / early


def mc_gate_voltage(vsg_mb, vsg_ma, vsg_m0):
    """VSG of MC from its loop, VSG(MB) + VSG(MA) = VSG(M0) + VSG(MC), eq. 8.33.

    Each device sits in a well on its source, so the non-alternated loop holds as it is.
    """
    return vsg_mb + vsg_ma - vsg_m0


def core(currents, device, vdd, v_dc, early_c, m0_vsg=None):
    """I0 and VSG(M0) of the core for the loop currents, one loop a channel on the same M0.

    I0 is the current at which the MCk together carry exactly what M0 does
    (I0 = sum of ICk, eq. 8.40). v_dc(i0) is the level of DC under its cascode, and
    early_c(i) the Early voltage of MC at its own current. m0_vsg(i0) is M0's VSG at
    its own drain voltage, a plain diode's unless given. A loop at zero current holds its
    MC off and drops out.
    """
    currents = loop_currents(currents)
    m0_vsg = m0_vsg or device.diode_vsg
    diodes = [device.diode_vsg(current) if current > 0 else None for current in currents]

    def residual(i0):
        vsg_m0 = m0_vsg(i0)
        vsd_c = vdd - vsg_m0 - v_dc(i0)
        total = -i0
        for current, vsg in zip(currents, diodes):
            if vsg is not None:
                vsg_c = mc_gate_voltage(vsg, vsg, vsg_m0)
                total += device.current(vsg_c, vsd_c, early_c(current ** 2 / i0))
        return total

    guess = ideal_vector_length(currents)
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


def vector_length_terms(currents, loops, m0, copy, channels):
    """Each group's share of the relative sigma of Iout for loop currents in the given
    proportion, M0 being in every loop and the copy's reference.

    loops[k] holds the terms of MBk, MAk and MCk, m0 and copy those of M0 and MO1, and
    channels[k] those of the pin pair and return of channel k, as (pin, return). With
    lambda_k from eq. 8.36, I0^2 = sum of Ik^2 / lambda_k, so ln I0 moves by the sum of
    -wk/2 d(ln lambda_k) with wk = Ik^2 / I0^2, and the copy adds M0's shift less that of
    MO1. M0 enters every loop against the copy, so its weight is 1 - (sum of wk)/2 = 1/2 in
    any direction. Each channel carries its whole gain error into Ik, with weight wk.
    """
    if not len(currents) == len(loops) == len(channels):
        raise ValueError("one loop and one channel are needed for every current")
    squares = np.square(loop_currents(currents))
    weights = squares / np.sum(squares)
    return {
        "pin pairs": float(np.hypot.reduce([w * c[0] for w, c in zip(weights, channels)])),
        "returns": float(np.hypot.reduce([w * c[1] for w, c in zip(weights, channels)])),
        "core loops": float(np.hypot.reduce([w / 2 * loop_mismatch(k) for w, k in zip(weights, loops)])),
        "M0": m0 / 2,
        "copy": float(copy),
    }


def quadrature(terms):
    return float(np.sqrt(np.sum(np.square(list(terms.values())))))


def vector_length_sigma(currents, loops, m0, copy, channels):
    """Relative sigma of Iout, the terms of vector_length_terms together."""
    return quadrature(vector_length_terms(currents, loops, m0, copy, channels))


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
