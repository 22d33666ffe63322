#!/usr/bin/env python3
"""Model of the ditvecmag error curve from block simulations at one corner.

Run by signoff as the command bench 'model', one corner a run.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks, budget, circuit, spice, transistors, translinear  # noqa: E402
# views/bench.py takes these two from here
from model.blocks import Corner, rows  # noqa: E402,F401

FULL_SCALE = 1e-6
SIGMA_AMPLITUDE = 3e-7


def compare(p, points, label):
    """Print the error curve of the transistors and of the model, and return the largest gap
    between them, of full scale."""
    gap = 0.0
    for amplitude, *pins, iout in points:
        magnitude = np.hypot.reduce(pins)
        modelled = circuit.output_current(p, np.abs(pins))
        gap = max(gap, abs(modelled - iout) / FULL_SCALE * 100)
        print(f"{label} {amplitude:.3e} transistors {100 * (iout / magnitude - 1):+.3f} "
              f"model {100 * (modelled / magnitude - 1):+.3f}")
    return gap


def print_operating_points(p, label, count):
    for amplitude in (3e-8, 1.4e-6):
        operating = circuit.loop_operating_points(p, amplitude, count)
        print(f"{label} {amplitude:.1e} " + " ".join(
            f"{name} ic {ic:.4f} vsd_ut {vsd_ut:.2f}" for name, (ic, vsd_ut) in operating.items()))


def bench():
    corner = Corner.from_environment()
    p = blocks.extract(corner)

    # two inputs at 45 degrees
    gap = compare(p, transistors.transistor_points(corner), "curve")
    for current in (3e-8, 3e-7, 1e-6):
        print(f"early {current:.0e} pin {p.early_pin(current / np.sqrt(2)):.1f} "
              f"return {p.early_return(current / np.sqrt(2)):.1f} mc {p.early_mc(current / 2):.1f} "
              f"mo {p.early_mo(current):.1f}")
    print_operating_points(p, "operating", 2)
    print(f"n = {p.loop.n:.4f}")
    print(f"ispec_na = {p.loop.ispec * 1e9:.2f}")
    print(f"vt0_mv = {p.loop.vt0 * 1e3:.2f}")
    print(f"fit_pct = {p.fit_error_pct:.3f}")
    print(f"leak_pin_na = {max(p.leak_pins[:2]) * 1e9:.4f}")
    diagonal = circuit.at_angle(SIGMA_AMPLITUDE, 45.0)
    print(f"sigma_pct = {budget.sigma_pct(p, diagonal):.3f}")
    print("budget 300nA " + " ".join(f"{name.replace(' ', '_')} {100 * value:.3f}"
                                      for name, value in budget.path_terms(p, diagonal).items()))

    # the test window's sigma, term by term, from the kit's mismatch constants
    netlist = corner.netlist.read_text()
    constants = blocks.mismatch_constants()
    cell_area = blocks.dac_cell_area_um2(netlist)
    for point in blocks.test_points(corner, netlist, p.v_in(1e-7)):
        low, high = budget.window_budget(p, point, cell_area, constants)
        for margin, terms in (("lo", low), ("hi", high)):
            print(f"window_budget code {point.code} {margin} itest_na {point.itest * 1e9:.2f} " +
                  " ".join(f"{name.replace(' ', '_')} {100 * value:.3f}" for name, value in terms.items()))
            print(f"window_sigma_{margin}_code{point.code}_pct = {100 * translinear.quadrature(terms):.3f}")
    print(f"gap_pct = {gap:.3f}")

    # three inputs along (1, 1, 1), EN3 low
    gap3 = compare(p, transistors.transistor_points(corner, "points3"), "curve3")
    print_operating_points(p, "operating3", 3)
    print(f"leak_pin3_na = {p.leak_pins[2] * 1e9:.4f}")
    diagonal3 = circuit.along_diagonal(SIGMA_AMPLITUDE, 3)
    print(f"sigma3_pct = {budget.sigma_pct(p, diagonal3):.3f}")
    print("budget3 300nA " + " ".join(f"{name.replace(' ', '_')} {100 * value:.3f}"
                                       for name, value in budget.path_terms(p, diagonal3).items()))
    print(f"gap3_pct = {gap3:.3f}")

    # make surface asks for the whole error surface as well
    if os.environ.get("MODEL_SURFACE"):
        text = circuit.surface(p, os.environ.get("SIGNOFF_CORNER", ""))
        (corner.workdir / "surface.txt").write_text(text)

if __name__ == "__main__":
    try:
        bench()
    except spice.SimulationError as error:
        sys.exit(f"model: {error}")
