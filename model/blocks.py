"""Block simulations at one corner, and the model's parameters taken from them."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import devices, spice

# currents of the block sweeps
CURRENTS = np.geomspace(0.5e-9, 2e-6, 29)
WINDOW_CODES = (0, 3)

# ID against VSG of the loop device is taken at this drain voltage
VSD_FIT = 0.4


@dataclass
class Corner:
    vdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path

    @classmethod
    def from_environment(cls):
        missing = [k for k in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                               "SIGNOFF_DIR") if not os.environ.get(k)]
        if missing:
            raise SystemExit(f"model: {', '.join(missing)} not set")
        return cls(float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]))


class Curve:
    """A quantity tabulated against current, read back by log interpolation."""

    def __init__(self, currents, values):
        currents = np.asarray(currents, dtype=float)
        values = np.asarray(values, dtype=float)
        if currents.size < 2 or not np.all(np.isfinite(values)):
            raise spice.SimulationError("a tabulated curve is empty or not finite")
        self.log_currents = np.log(currents)
        self.values = values

    def __call__(self, current):
        return float(np.interp(np.log(max(current, 1e-15)), self.log_currents, self.values))


class EarlyCurve(Curve):
    """Early voltage against current, tabulated as its inverse, which stays finite."""

    def __call__(self, current):
        slope = super().__call__(current)
        return np.inf if slope == 0 else 1.0 / slope


def rows(result, tag, width):
    found = result.get(tag, [])
    if not found or any(len(row) != width or not np.all(np.isfinite(row)) for row in found):
        raise spice.SimulationError(f"missing or garbled '{tag}' lines in the simulation output")
    return np.array(found)


# block simulations

def device_lines(netlist):
    loop = spice.diode_fingers(netlist, "tlcore", "p1", "vdd")
    pin = spice.device_by_name(netlist, "inmirror", "XMPO")
    ret = spice.device_by_name(netlist, "inmirror", "XMNO")
    return {"loopdev": loop, "pindev": pin, "returndev": ret}


def fill(corner, extra=None):
    values = {"header": corner.header, "netlist": corner.netlist, "vdd": corner.vdd,
              "devices": corner.workdir / "devices.inc"}
    values.update(extra or {})
    return values


def simulate_devices(corner):
    """Pass 1: ID against VSG of the loop device, and every device as a diode."""
    steps = [f"alter vdl dc = {corner.vdd - VSD_FIT}"]
    for vsg in np.arange(0.05, min(corner.vdd, 0.95), 0.005):
        steps += [f"alter vgl dc = {corner.vdd - vsg:.6f}", "op",
                  f'echo "idvg {vsg:.6f} $&i(vdl)"']
    for current in CURRENTS:
        steps += [f"alter ild dc = {current:.6e}", f"alter ipd dc = {current:.6e}",
                  f"alter ird dc = {current:.6e}", "op",
                  f'echo "diodes {current:.6e} $&v(dld) $&v(dp) $&v(dr)"']
    return spice.run("devices", "devices", fill(corner, {"steps": "\n".join(steps)}), corner.workdir)


def simulate_blocks(corner, loop):
    """Pass 2: drain levels of the output mirror and of the input mirror, with Q where the
    loop puts it, and the output's leakage at zero input."""
    steps = []
    for current in CURRENTS:
        steps += [f"alter {source} dc = {current:.6e}" for source in ("idc", "io1", "io2", "io3", "idm0")]
        steps += [f"alter vn0 dc = {corner.vdd - loop.diode_vsg(current):.6f}", "op",
                  f'echo "output {current:.6e} $&v(dc) $&v(o1) $&i(vmeasout) $&v(dm0)"']
    steps += [f"alter {source} dc = 0" for source in ("idc", "io1", "io2", "io3", "idm0")]
    steps += ["op", 'echo "output_zero $&i(vmeasout)"']
    for current in CURRENTS:
        v_q = corner.vdd - 2.0 * loop.diode_vsg(current)
        steps += [f"alter iin dc = {current:.6e}", f"alter vq dc = {v_q:.6f}", "op",
                  f'echo "input {current:.6e} $&v(in) $&v(xin.a) $&v(xin.r) $&v(q) $&v(xin.ad) $&v(xin.qd)"']
    return spice.run("blocks", "blocks", fill(corner, {"steps": "\n".join(steps)}), corner.workdir)


def simulate_leakage(corner, pin_level):
    """Current that the switched-off test DAC draws from each pin."""
    return spice.run("leak", "leak", fill(corner, {"pin_level": f"{pin_level:.6f}"}), corner.workdir)


def dac_groups(netlist):
    """Unit-cell groups of the test DAC: instance name, output net and cell count."""
    groups = []
    for words in spice.subcircuit(netlist, "testdac"):
        if any(w.lower() in ("testdac_cells", "testdac_cells3") for w in words):
            count = next((spice.spice_number(w.split("=", 1)[1]) for w in words if w.lower().startswith("n=")),
                         None)
            if count is None:
                raise spice.SimulationError(f"{words[0]} gives no cell count")
            # a group of testdac_cells3 also reaches IN3, which the window run leaves idle
            groups.append((words[0].lower(), words[1].lower(), int(count)))
    if not groups:
        raise spice.SimulationError("no unit-cell groups in testdac")
    return groups


def dac_cell_area_um2(netlist):
    """Gate area of one DAC cell, from the unit device of testdac_cells (w = n * cell width)."""
    unit = [w for w in spice.subcircuit(netlist, "testdac_cells") if w[0].lower() == "xmu"]
    if len(unit) != 1:
        raise spice.SimulationError("testdac_cells has no single unit device XmU")
    words = unit[0]
    width = next((w for w in words if w.lower().startswith("w=")), "")
    match = re.fullmatch(r"w=\{n\*([0-9.]+[a-z]*)\}", width.lower())
    if not match:
        raise spice.SimulationError(f"cannot read the cell width from {width!r}")
    return spice.spice_number(match.group(1)) * spice.parameter(words, "l") * 1e12


def simulate_window(corner, groups, pin_level):
    """Each DAC group's current and its unit's gm/ID in test mode, codes 0 and 3, with the
    low reference and then the high one."""
    steps = []
    for code in WINDOW_CODES:
        steps += [f"alter vd0 dc = {corner.vdd * (code % 2):.4f}",
                  f"alter vd1 dc = {corner.vdd * (code // 2):.4f}"]
        for select in (0, 1):
            steps += [f"alter vsel dc = {corner.vdd * select:.4f}", "op"]
            for name, _, _ in groups:
                device = f"@n.xdac.{name}"
                steps.append(f'echo "group {code} {select} {groups_index(groups, name)} '
                             f'$&{device}.xma.nsg13_hv_nmos[ids] $&{device}.xmu.nsg13_hv_nmos[gm] '
                             f'$&{device}.xmu.nsg13_hv_nmos[ids]"')
    return spice.run("window", "window", fill(corner, {"steps": "\n".join(steps),
                                                       "pin_level": f"{pin_level:.6f}"}),
                     corner.workdir)


def groups_index(groups, name):
    return [g[0] for g in groups].index(name)


def simulate_drains(corner, pairs):
    """Pass 3: each device at its own drain and at its diode's drain, same gate."""
    steps = []
    sources = {"loop": ("vgl", "vdl"), "pin": ("vgp", "vdp"), "return": ("vgr", "vdr")}
    for tag, points in pairs.items():
        kind = tag.split("_")[0]
        gate, drain = sources[kind]
        for current, vg, vd in points:
            # the PMOS are source referred to VDD, the return NMOS to ground
            if kind != "return":
                vg, vd = corner.vdd - vg, corner.vdd - vd
            steps += [f"alter {gate} dc = {vg:.6f}", f"alter {drain} dc = {vd:.6f}", "op",
                      f'echo "{tag} {current:.6e} $&i({drain})"']
    return spice.run("drain", "drain", fill(corner, {"steps": "\n".join(steps)}), corner.workdir)


# parameters

@dataclass
class Parameters:
    vdd: float
    loop: devices.Device
    pin_gm_id: Curve
    return_gm_id: Curve
    v_in: Curve        # pin level
    v_a: Curve         # pin mirror's output drain
    v_r: Curve         # return diode
    v_q: Curve         # loop node Q
    v_ad: Curve        # pin diode's drain under its cascode
    v_qd: Curve        # return diode's drain under its cascode
    v_dc: Curve
    v_o1: Curve
    v_dm0: Curve       # M0's drain under its cascode
    early_pin: Curve
    early_return: Curve
    early_mc: Curve
    early_m0: Curve
    early_mo: Curve
    leak_pins: tuple   # each pin's share of the switched-off DAC's leakage
    leak_out: float
    sigma_vt: dict
    sigma_beta: dict
    fit_error_pct: float


def mismatch_constants():
    """Threshold and current-factor mismatch constants of the kit's mismatch model."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    text = (models / "sg13g2_moslv_mismatch.lib").read_text() + (models / "sg13g2_moshv_mismatch.lib").read_text()
    constants = {}
    for name in ("lv_pmos_delvto", "lv_pmos_factuo", "hv_nmos_delvto", "hv_nmos_factuo"):
        match = re.search(rf"sg13g2_{name}_mm\s*=\s*(\S+)", text)
        if not match:
            raise spice.SimulationError(f"sg13g2_{name}_mm not found in the kit's mismatch model")
        constants[name] = float(match.group(1))
    return constants


def extract(corner):
    netlist = corner.netlist.read_text()
    lines = device_lines(netlist)
    corner.workdir.mkdir(parents=True, exist_ok=True)
    (corner.workdir / "devices.inc").write_text(
        "\n\n".join(spice.device_subckt(name, found) for name, found in lines.items()) + "\n")
    ut = devices.thermal_voltage(corner.temp)

    # loop device: n and Ispec from gm/ID at a fixed drain, VT0 from the diode
    result = simulate_devices(corner)
    idvg = rows(result, "idvg", 2)
    vsg, current = idvg[:, 0], np.abs(idvg[:, 1])
    gm_id = np.gradient(np.log(current), vsg)
    keep = (current > 2e-9) & (current < 1.5e-6)
    if keep.sum() < 10:
        raise spice.SimulationError("too few ID-VG points between 2 nA and 1.5 uA")
    n, ispec = devices.fit_slope_and_specific_current(current[keep], gm_id[keep] * current[keep], ut)
    diodes = rows(result, "diodes", 4)
    loop_vsg = corner.vdd - diodes[:, 1]
    vt0 = devices.fit_threshold(CURRENTS, loop_vsg, n, ispec, ut)
    loop = devices.Device(vt0, n, ispec, ut)
    fitted = np.array([loop.diode_vsg(i) for i in CURRENTS])
    fit_error = np.max(np.abs(np.array([loop.current(v, v) for v in loop_vsg]) / CURRENTS - 1.0)) * 100

    pin_vsg = corner.vdd - diodes[:, 2]
    return_vgs = diodes[:, 3]
    pin_gm_id = Curve(CURRENTS, np.gradient(np.log(CURRENTS), pin_vsg))
    return_gm_id = Curve(CURRENTS, np.gradient(np.log(CURRENTS), return_vgs))

    # blocks
    result = simulate_blocks(corner, loop)
    output = rows(result, "output", 5)
    v_dc, v_o1, v_dm0 = (Curve(CURRENTS, output[:, k]) for k in (1, 2, 4))
    leak_out = rows(result, "output_zero", 1)[0, 0]
    inputs = rows(result, "input", 7)
    v_in, v_a, v_r, v_q, v_ad, v_qd = (Curve(CURRENTS, inputs[:, k]) for k in range(1, 7))
    # Pins 1 and 2 share the larger of their two figures, because groups A and B are alike.
    # Pin 3 carries the switches of both groups.
    leak = np.abs(rows(simulate_leakage(corner, v_in(3e-8)), "dac_leak", 3)[0])
    leak_pins = (float(np.max(leak[:2])),) * 2 + (float(leak[2]),)

    # Early voltages at the real bias
    pairs = {"loop_mo": [], "loop_mo_diode": [], "loop_m0": [], "loop_m0_diode": [],
             "loop_mc": [], "loop_mc_diode": [],
             "pin": [], "pin_diode": [], "return": [], "return_diode": []}
    for current, vsg_loop in zip(CURRENTS, fitted):
        vsd_mo = corner.vdd - v_o1(current)
        pairs["loop_mo"].append((current, vsg_loop, vsd_mo))
        pairs["loop_mo_diode"].append((current, vsg_loop, vsg_loop))
        pairs["loop_m0"].append((current, vsg_loop, corner.vdd - v_dm0(current)))
        pairs["loop_m0_diode"].append((current, vsg_loop, vsg_loop))
        # MC at the 45 degree point, where it carries half of I0
        vsd_mc = corner.vdd - loop.diode_vsg(2 * current) - v_dc(2 * current)
        pairs["loop_mc"].append((current, vsg_loop, vsd_mc))
        pairs["loop_mc_diode"].append((current, vsg_loop, vsg_loop))
        vsg_pin = corner.vdd - v_in(current)
        pairs["pin"].append((current, vsg_pin, corner.vdd - v_a(current)))
        pairs["pin_diode"].append((current, vsg_pin, corner.vdd - v_ad(current)))
        pairs["return"].append((current, v_r(current), v_q(current)))
        pairs["return_diode"].append((current, v_r(current), v_qd(current)))
    result = simulate_drains(corner, pairs)

    def early(tag):
        at_drain = np.abs(rows(result, tag, 2)[:, 1])
        at_diode = np.abs(rows(result, f"{tag}_diode", 2)[:, 1])
        # The reference drain is the diode's own, which a cascode may hold below its gate.
        reference = np.array([p[2] for p in pairs[f"{tag}_diode"]])
        drain = np.array([p[2] for p in pairs[tag]])
        # Where the two drains lie within 2 mV the secant is noise, so those points are
        # left out and the curve is read between its neighbours.
        apart = np.abs(drain - reference) > 2e-3
        slope = 1.0 / devices.early_voltage(at_drain[apart], at_diode[apart], drain[apart],
                                            reference[apart], ut)
        return EarlyCurve(CURRENTS[apart], slope)

    constants = mismatch_constants()
    areas = {name: spice.gate_area_um2(found) for name, found in lines.items()}
    sigma_vt = {"loop": constants["lv_pmos_delvto"] / np.sqrt(areas["loopdev"]),
                "pin": constants["lv_pmos_delvto"] / np.sqrt(areas["pindev"]),
                "return": constants["hv_nmos_delvto"] / np.sqrt(areas["returndev"])}
    sigma_beta = {"loop": constants["lv_pmos_factuo"] / np.sqrt(areas["loopdev"]),
                  "pin": constants["lv_pmos_factuo"] / np.sqrt(areas["pindev"]),
                  "return": constants["hv_nmos_factuo"] / np.sqrt(areas["returndev"])}

    return Parameters(corner.vdd, loop, pin_gm_id, return_gm_id, v_in, v_a, v_r, v_q, v_ad, v_qd,
                      v_dc, v_o1,
                      v_dm0, early("pin"), early("return"), early("loop_mc"), early("loop_m0"),
                      early("loop_mo"),
                      leak_pins, float(leak_out), sigma_vt, sigma_beta, float(fit_error))


# the test DAC in test mode

@dataclass
class TestPoint:
    """The test DAC at one code: current into each pin, cell counts, one cell's gm/ID."""
    code: int
    itest: float
    channel_cells: list
    low_cells: int
    added_cells: int
    cell_gm_id: float


def test_points(corner, netlist, pin_level):
    groups = dac_groups(netlist)
    found = rows(simulate_window(corner, groups, pin_level), "group", 6)
    points = []
    for code in WINDOW_CODES:
        state = {}
        for row in found:
            if int(row[0]) == code:
                state[(int(row[1]), int(row[2]))] = row[3:]
        if len(state) != 2 * len(groups):
            raise spice.SimulationError(f"the window run misses groups at code {code}")
        largest = max(abs(v[0]) for v in state.values())
        on = {key: abs(v[0]) > 0.01 * largest for key, v in state.items()}
        channels = {}
        low = added = 0
        itest = []
        for index, (name, output, cells) in enumerate(groups):
            if output == "iref":
                if on[(0, index)]:
                    low += cells
                elif on[(1, index)]:
                    added += cells
            elif on[(0, index)]:
                channels[output] = channels.get(output, 0) + cells
                itest.append(abs(state[(0, index)][0]))
        if len(channels) != 2 or not low or not added:
            raise spice.SimulationError(f"the window run found no channels or references at code {code}")
        gm, current = state[(0, 0)][1], abs(state[(0, 0)][2])
        points.append(TestPoint(code, sum(itest) / 2, list(channels.values()), low, added, gm / current))
    return points
