"""Mismatch sigma of Iout and of the test window, term by term."""

import numpy as np

from model import devices, translinear


def path_terms(p, currents):
    """Each group's share of the relative sigma of Iout at the given channel currents, from
    the threshold and current-factor mismatch of every signal device."""
    loop = p.loop

    def term(gm_id, kind):
        return np.hypot(gm_id * p.sigma_vt[kind], p.sigma_beta[kind])

    def loop_gm_id(current):
        return devices.gm_over_id(current / loop.ispec, loop.n, loop.ut)

    i0 = translinear.ideal_vector_length(currents)
    loops = []
    for current in currents:
        loops.append([term(loop_gm_id(current), "loop"), term(loop_gm_id(current), "loop"),
                      term(loop_gm_id(current ** 2 / i0), "loop")])
    # MO1 and MO3 are M0's size at M0's current, so all carry the same term
    m0 = copy = term(loop_gm_id(i0), "loop")
    # a pair of devices, diode and output, in each mirror
    channels = [(np.sqrt(2) * term(p.pin_gm_id(c), "pin"), np.sqrt(2) * term(p.return_gm_id(c), "return"))
                for c in currents]
    return translinear.vector_length_terms(currents, loops, m0, copy, channels)


def sigma_pct(p, currents):
    return 100.0 * translinear.quadrature(path_terms(p, currents))


def window_budget(p, point, cell_area, constants):
    """Sigma of the low and high margins, term by term, at one test code."""
    cell = np.hypot(point.cell_gm_id * constants["hv_nmos_delvto"], constants["hv_nmos_factuo"]) \
        / np.sqrt(cell_area)
    path = path_terms(p, [point.itest] * 2)
    return translinear.window_terms(path, cell, point.channel_cells, point.low_cells, point.added_cells)
