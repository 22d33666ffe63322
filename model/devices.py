"""MOS relations of the charge-based model, Charge-Based MOS Transistor Modeling (Enz and Vittoz).

Every device here has its bulk on its source, as in the core, so voltages are source
referred and positive for the PMOS (VSG, VSD).
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def inversion_charge(v):
    """Normalised charge q from v = 2q + ln q (the book's charge-voltage relation, chapter 3)."""
    v = np.asarray(v, dtype=float)
    # Newton on ln q, which stays finite deep in weak inversion where q underflows
    x = np.where(v > 1.0, np.log(np.maximum(v, 1.0) / 2.0), v)
    for _ in range(40):
        x = x - (2.0 * np.exp(x) + x - v) / (2.0 * np.exp(x) + 1.0)
    return np.exp(x)


def inversion_coefficient(v):
    """IC = q^2 + q, with the same q (chapter 3)."""
    q = inversion_charge(v)
    return q * q + q


def gm_over_id(ic, n, ut):
    """gm/ID = 1 / (n UT (1 + q)), where 1 + q = (1 + sqrt(1 + 4 IC)) / 2."""
    return 2.0 / (n * ut * (1.0 + np.sqrt(1.0 + 4.0 * np.asarray(ic, dtype=float))))


@dataclass
class Device:
    vt0: float          # V, source referred
    n: float            # slope factor
    ispec: float        # A, specific current of the drawn size
    ut: float           # V

    def forward_reverse(self, vsg, vsd):
        """Forward and reverse inversion coefficients, source and drain ends of the channel."""
        vp = (np.asarray(vsg) - self.vt0) / (self.n * self.ut)
        return inversion_coefficient(vp), inversion_coefficient(vp - np.asarray(vsd) / self.ut)

    def current(self, vsg, vsd, early=np.inf):
        """ID = Ispec (IF - IR), the reverse part being the non-saturation at VSD/UT (eq. 8.34
        in weak inversion), times the drain effect beyond the diode's own VSD = VSG."""
        forward, reverse = self.forward_reverse(vsg, vsd)
        return self.ispec * (forward - reverse) * (1.0 + (np.asarray(vsd) - vsg) / early)

    def diode_vsg(self, current):
        """VSG of the device connected as a diode (VSD = VSG) at a given current."""
        return brentq(lambda v: self.current(v, v) - current, 1e-6, max(self.vt0, 0.0) + 2.0,
                      xtol=1e-12)


def fit_slope_and_specific_current(current, gm, ut):
    """n and Ispec from the device's own gm/ID against ID, by least squares on gm/ID."""
    current = np.asarray(current, dtype=float)
    measured = np.asarray(gm, dtype=float) / current

    def residual(p):
        n, log_ispec = p
        return gm_over_id(current / np.exp(log_ispec), n, ut) / measured - 1.0

    # weak-inversion plateau for n, and Ispec near the top of the sweep
    fit = least_squares(residual, [1.0 / (ut * measured.max()), np.log(current.max())])
    if not fit.success:
        raise ValueError("gm/ID fit did not converge")
    n, log_ispec = fit.x
    return float(n), float(np.exp(log_ispec))


def fit_threshold(current, vsg, n, ispec, ut):
    """VT0 that puts the diode curve through the simulated VSG, in the mean."""
    vt0 = float(np.max(vsg))
    for _ in range(20):
        trial = Device(vt0, n, ispec, ut)
        step = float(np.mean([v - trial.diode_vsg(i) for i, v in zip(current, vsg)]))
        vt0 += step
        if abs(step) < 1e-7:
            return vt0
    raise ValueError("threshold fit did not converge")


def early_voltage(current_at_drain, current_at_diode, vsd, reference, ut):
    """Early voltage between the diode's drain voltage (reference, VSG for a plain diode) and
    the copy's, from the currents at both drain voltages and the same gate (secant, so it
    holds over the whole step)."""
    saturation = (1.0 - np.exp(-reference / ut)) / (1.0 - np.exp(-vsd / ut))
    ratio = current_at_drain / current_at_diode * saturation - 1.0
    with np.errstate(divide="ignore"):
        return (vsd - reference) / ratio
