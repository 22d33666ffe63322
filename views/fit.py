"""Constants of the behavioural view, fitted to the transistors at one corner (make view-fit)."""

import numpy as np
from scipy.optimize import least_squares

import bench
from model import spice

FIT_AMPLITUDES = [1e-8, 2e-8, 3e-8, 5e-8, 7e-8, 1e-7, 1.5e-7, 2e-7, 3e-7, 5e-7, 7e-7, 1e-6, 1.2e-6,
                  1.4e-6, 1.7e-6, 2e-6]
ERROR_RANGE = (2e-8, 2e-6)
PIN_CAP_CURRENT = 1.414e-7
PIN_CURRENTS = [2.12e-8, 7.07e-8, 1.414e-7, 7.07e-7]
COMPLIANCE_HEADROOMS = [0.5, 0.4, 0.35, 0.3, 0.25, 0.2, 0.15, 0.12, 0.1, 0.08, 0.06, 0.05, 0.04, 0.03]
LAG_RUNS = 4

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class FitError(spice.SimulationError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# fits

def pin_vsg(current, vt0, n, ispec, ut):
    """VSG of a diode that carries current, from I = Ispec ln^2(1 + exp((VSG - VT0) / (2 n UT)))."""
    return vt0 + 2 * n * ut * np.log(np.expm1(np.sqrt(np.asarray(current) / ispec)))


def fit_pin_diode(currents, vsg, ut):
    """VT0, n and Ispec of the pin diode, and the largest VSG error in volts."""
    currents, vsg = np.asarray(currents, dtype=float), np.asarray(vsg, dtype=float)
    if currents.size < 4 or currents.shape != vsg.shape or not np.all(np.isfinite(vsg)) or np.any(currents <= 0):
        raise FitError("the pin diode's curve is short, garbled or not positive")

    def residual(p):
        return (pin_vsg(currents, p[0], p[1], p[2] * 1e-6, ut) - vsg) * 1e3

    result = least_squares(residual, [0.35, 1.3, 0.5], bounds=([0.0, 0.5, 1e-4], [1.0, 3.0, 100.0]))
    if not result.success:
        raise FitError("the pin diode fit did not converge")
    vt0, n, ispec = result.x
    return vt0, n, ispec * 1e-6, float(np.max(np.abs(result.fun)) * 1e-3)


def fit_error_curve(amplitudes, iout, degree=3):
    """Coefficients c0, c1, ... of Iout / A - 1 in u = ln(A / 1 uA), and the largest residual
    in percent of 1 uA."""
    amplitudes, iout = np.asarray(amplitudes, dtype=float), np.asarray(iout, dtype=float)
    if amplitudes.size <= degree + 1 or amplitudes.shape != iout.shape or not np.all(np.isfinite(iout)) \
            or np.any(amplitudes <= 0):
        raise FitError("the error curve is short, garbled or not positive")
    u = np.log(amplitudes / 1e-6)
    error = iout / amplitudes - 1
    coefficients = np.polyfit(u, error, degree)[::-1]
    residual = (np.polynomial.polynomial.polyval(u, coefficients) - error) * amplitudes / 1e-6 * 100
    return coefficients, float(np.max(np.abs(residual)))


def fit_supply(channels, iout, branch):
    """Bias current and the gains of I1 + I2 and of Iout in the supply current from VDD to VSS,
    and the largest residual in amperes."""
    channels, iout, branch = (np.asarray(v, dtype=float) for v in (channels, iout, branch))
    if channels.size < 4 or not (channels.shape == iout.shape == branch.shape) \
            or not np.all(np.isfinite(np.concatenate([channels, iout, branch]))):
        raise FitError("the supply currents are short or garbled")
    matrix = np.column_stack([np.ones_like(channels), channels, iout])
    if np.linalg.matrix_rank(matrix) < 3:
        raise FitError("the supply currents do not separate the channels from the output")
    solution, *_ = np.linalg.lstsq(matrix, branch, rcond=None)
    return (*solution, float(np.max(np.abs(matrix @ solution - branch))))


def fit_knee(headroom, ratio):
    """Knee voltage of 1 - exp(-headroom / knee) from Iout over its value with room to spare,
    taken where the loss is between 0.2 % and 90 %."""
    headroom, ratio = np.asarray(headroom, dtype=float), np.asarray(ratio, dtype=float)
    if headroom.shape != ratio.shape or not np.all(np.isfinite(ratio)):
        raise FitError("the compliance curve is garbled")
    loss = 1 - ratio
    keep = (loss > 2e-3) & (loss < 0.9) & (headroom > 0)
    if keep.sum() < 3:
        raise FitError("too few compliance points where Iout falls off")
    # ln(loss) = -headroom / knee, through the origin
    slope = np.sum(headroom[keep] * np.log(loss[keep])) / np.sum(headroom[keep] ** 2)
    if slope >= 0:
        raise FitError("Iout does not fall off as the headroom shrinks")
    return -1.0 / slope


def secant_step(tau, settle, target):
    """Next lag constant from the last two runs, settling being near linear in tau."""
    (tau_a, settle_a), (tau_b, settle_b) = (tau[-2], settle[-2]), (tau[-1], settle[-1])
    if settle_b == settle_a:
        raise FitError("the view's settling does not move with its lag")
    return tau_b + (target - settle_b) * (tau_b - tau_a) / (settle_b - settle_a)


# runs

def transistor_runs(corner, fields):
    points = bench.static_points(corner, "fit_transistors", fields, FIT_AMPLITUDES, (0, 45))
    values = dict(fields, channel_currents=" ".join(f"{c:.4e}" for c in PIN_CURRENTS))
    pins = bench.rows(spice.run("pin_transistors", "pin", values, corner.workdir, decks=bench.DECKS), "admittance", 3)
    levels = [corner.vdd - h for h in COMPLIANCE_HEADROOMS]
    values = dict(fields, levels=" ".join(f"{v:.4f}" for v in levels))
    compliance = bench.rows(spice.run("compliance_transistors", "compliance", values, corner.workdir,
                                      decks=bench.DECKS), "level", 2)
    if len(pins) != len(PIN_CURRENTS) or len(compliance) != len(levels):
        raise FitError("the pin or compliance run did not reach every point")
    return points, pins, compliance


def view_wrapper(corner, constants):
    text = bench.WRAPPER.read_text()
    card = ".model ditvecmag_view ditvecmag"
    if text.count(card) != 1:
        raise FitError(f"{bench.WRAPPER.name} has no single '{card}' line")
    words = " ".join(f"{name}={value:.6g}" for name, value in constants.items())
    path = corner.workdir / "view_fit.sp"
    path.write_text(text.replace(card, f"{card} {words}"))
    return path


def view_settling(corner, constants):
    fields = bench.sides(corner, view_wrapper(corner, constants))["view"]
    return bench.step_settling(corner, "fit_view", fields)[0]


def fit(corner, runs, target_s):
    """Fit every constant, write fit.txt in the run's folder and print it."""
    ut = thermal_voltage(corner.temp)
    points, pins, compliance = transistor_runs(corner, runs["transistors"])
    constants = {}

    # pin diode, from channel 1 at both angles
    vt0, n, ispec, vsg_error = fit_pin_diode(points[:, 2], corner.vdd - points[:, 6], ut)
    constants.update(pin_vt0=vt0, pin_n=n, pin_ispec=ispec, pin_ut=ut)
    capacitance = {current: c for current, _, c in pins}
    constants["c_in"] = capacitance[min(capacitance, key=lambda c: abs(c - PIN_CAP_CURRENT))]

    # error curve at 45 degrees
    at45 = points[points[:, 1] == 45]
    amplitude = np.hypot(at45[:, 2], at45[:, 3])
    keep = (amplitude >= ERROR_RANGE[0] * 0.99) & (amplitude <= ERROR_RANGE[1] * 1.01)
    coefficients, error_residual = fit_error_curve(amplitude[keep], at45[keep, 4])
    constants.update({f"err_c{k}": c for k, c in enumerate(coefficients)})

    # supply from VDD to VSS, less what the outputs deliver
    branch = points[:, 8] - points[:, 4] - points[:, 5]
    idd_q, idd_ch, idd_out, supply_residual = fit_supply(points[:, 2] + points[:, 3], points[:, 4], branch)
    constants.update(idd_q=idd_q, idd_ch=idd_ch, idd_out=idd_out)

    # compliance, against Iout at the most headroom
    headroom = corner.vdd - compliance[:, 0]
    constants["out_knee"] = fit_knee(headroom, compliance[:, 1] / compliance[np.argmax(headroom), 1])

    # lag, by runs of the view with the constants above
    tau = [0.25e-6]
    settle = [view_settling(corner, dict(constants, tau_1u=tau[0]))]
    tau.append(tau[0] * target_s / settle[0])
    for run in range(LAG_RUNS - 1):
        settle.append(view_settling(corner, dict(constants, tau_1u=tau[-1])))
        if run < LAG_RUNS - 2:
            tau.append(secant_step(tau, settle, target_s))
    constants["tau_1u"] = tau[-1]

    lines = [f"# generated by views/fit.py (make view-fit) at {corner.workdir.name}, "
             "typed into views/ditvecmag.va by hand"]
    lines += [f"{name} = {value:.5g}" for name, value in constants.items()]
    lines += [f"# pin diode: largest VSG error {vsg_error * 1e3:.2f} mV, 7 nA to 2 uA",
              f"# pin capacitance at {PIN_CURRENTS[0] * 1e9:.0f} to {PIN_CURRENTS[-1] * 1e9:.0f} nA a channel: "
              + ", ".join(f"{c * 1e12:.2f} pF" for _, _, c in pins),
              f"# error curve: largest residual {error_residual:.4f} % of 1 uA, "
              f"{ERROR_RANGE[0] * 1e9:.0f} nA to {ERROR_RANGE[1] * 1e6:.0f} uA",
              f"# supply: largest residual {supply_residual * 1e9:.2f} nA",
              f"# lag: transistors settle in {target_s * 1e6:.3f} us, the view in {settle[-1] * 1e6:.3f} us "
              f"with tau_1u = {tau[-1] * 1e6:.4f} us"]
    text = "\n".join(lines) + "\n"
    (corner.workdir / "fit.txt").write_text(text)
    for line in lines:
        print(f"fit {line}")
    return constants
