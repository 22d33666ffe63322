#!/usr/bin/env python3
"""Datasheet plots and the model's error surface, from the runs of make plots and make surface
in build/plots, and the power-up and three-input octant plots from a sign-off run."""

import csv
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ["tt_27C_1v20", "ss_m20C_1v08", "ff_85C_1v32"]
TYPICAL = CORNERS[0]
COLORS = {"tt_27C_1v20": "tab:blue", "ss_m20C_1v08": "tab:green", "ff_85C_1v32": "tab:red"}
LABELS = {"tt_27C_1v20": "tt, 27 C, 1.2 V", "ss_m20C_1v08": "ss, -20 C, 1.08 V", "ff_85C_1v32": "ff, 85 C, 1.32 V"}


def run_folder(runs, group, bench, corner):
    # the model runs one corner an output folder, because its row names only tt
    folder = runs / group / corner if group == "model" else runs / group
    path = folder / "spec" / bench / corner
    if not path.is_dir():
        raise SystemExit(f"{path} is missing: run make plots")
    return path


def read_surface(runs, corner):
    """Model error in % against (amplitude in nA, angle in degrees)."""
    lines = (run_folder(runs, "model", "model", corner) / "surface.txt").read_text().splitlines()
    angles = [int(word) for word in lines[1].split()[1:]]
    table = {}
    for line in lines[2:]:
        words = line.split()
        if words:
            table[float(words[0])] = dict(zip(angles, (float(w) for w in words[1:])))
    return table


def read_points(runs, corner):
    """Transistor error in % of the pin currents' magnitude, against (amplitude, angle)."""
    log = (run_folder(runs, "main", "magnitude", corner) / "run.log").read_text()
    points = {}
    for match in re.finditer(r"^point (\S+) (\S+) iout \S+ err \S+ signed (\S+)", log, re.MULTILINE):
        points[(float(match.group(1)), int(match.group(2)))] = float(match.group(3))
    if not points:
        raise SystemExit(f"no magnitude points at {corner}")
    return points


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    return {name: data[:, index] for index, name in enumerate(names)}


def write_surface(runs, target):
    text = ["Model error of Iout in % of the input magnitude, over angle (columns, degrees) and",
            "amplitude (rows, nA), from the Python model alone with its parameters taken from",
            "block simulations at each corner. Made by 'make surface' (MODEL_SURFACE=1 signoff sim",
            "signoff/ditvecmag.toml model --corner CORNER), extracted core, DAC off.", ""]
    for corner in CORNERS:
        text.append((run_folder(runs, "model", "model", corner) / "surface.txt").read_text())
    Path(target).write_text("\n".join(text))


def plot_error_amplitude(plt, runs, target):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.3), sharey=True)
    for axis, angle in zip(axes, (0, 45)):
        for corner in CORNERS:
            surface = read_surface(runs, corner)
            amplitudes = sorted(surface)
            axis.semilogx(amplitudes, [surface[a][angle] for a in amplitudes], color=COLORS[corner],
                          label=f"{LABELS[corner]}, model")
            points = read_points(runs, corner)
            measured = sorted(a for a, b in points if b == angle)
            axis.semilogx([1e9 * a for a in measured], [points[(a, angle)] for a in measured], "o",
                          color=COLORS[corner], markersize=4, label=f"{LABELS[corner]}, transistors")
        axis.plot([100, 1000], [4, 4], "--", color="grey", linewidth=0.8)
        axis.plot([100, 1000], [-4, -4], "--", color="grey", linewidth=0.8)
        axis.axhline(0, color="black", linewidth=0.5)
        axis.set_title(f"{angle} degrees")
        axis.set_xlabel("amplitude (nA)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("Iout error (% of reading)")
    axes[0].set_ylim(-5, 8)
    axes[1].legend(fontsize=6, loc="upper right")
    figure.suptitle("error against amplitude: transistors with the extracted core (dots), model (lines)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


def plot_rotation(plt, runs, target):
    data = read_wrdata(run_folder(runs, "main", "function", TYPICAL) / "function.txt")
    time = data["time"]
    keep = (time >= 20e-6) & (time <= 200e-6)
    angle = 90 * (time[keep] - 20e-6) / 180e-6
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(angle, 1e9 * data["iout"][keep], color="tab:blue")
    axis.set_xlabel("angle (degrees)")
    axis.set_ylabel("Iout (nA)", color="tab:blue")
    axis.set_ylim(285, 315)
    twin = axis.twinx()
    twin.plot(angle, data["error"][keep], color="tab:red", linewidth=0.8)
    twin.set_ylabel("error (% of reading)", color="tab:red")
    twin.set_ylim(-5, 5)
    axis.set_title("300 nA turning from 0 to 90 degrees in 180 us, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


def plot_settling(plt, runs, target):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        data = read_wrdata(run_folder(runs, "main", "settling", corner) / "settling.txt")
        axis.plot(1e6 * data["time"], 1e9 * data["iout"], color=COLORS[corner], label=LABELS[corner],
                  linewidth=0.9)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("Iout (nA)")
    axis.set_xlim(30, 280)
    axis.legend(fontsize=7)
    axis.set_title("steps between 100 nA and 1 uA or 1.4 uA at 45 degrees", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


def read_dynamic(runs, corner):
    """Peak dynamic error in % against (through, amplitude in nA, rate in rpm)."""
    folders = sorted((runs / "dynamic" / corner / "spec" / "dynamic").glob(f"{corner}_*"))
    if not folders:
        raise SystemExit(f"no dynamic runs at {corner}: run make dynamic")
    table = {}
    for folder in folders:
        log = (folder / "run.log").read_text()
        conditions = re.search(r"^conditions amplitude (\S+) rpm (\S+) through (\S+)", log, re.MULTILINE)
        peak = re.search(r"^dynamic_pct = (\S+)", log, re.MULTILINE)
        if not conditions or not peak:
            raise SystemExit(f"{folder} has no conditions or no dynamic_pct")
        key = (round(float(conditions.group(3))), round(1e9 * float(conditions.group(1))), float(conditions.group(2)))
        table[key] = float(peak.group(1))
    return table


def plot_dynamic(plt, runs, target):
    figure, axes = plt.subplots(1, 3, figsize=(8.4, 3.2), sharey=True)
    colors = {100: "tab:red", 300: "tab:blue", 1000: "tab:green"}
    for axis, corner in zip(axes, CORNERS):
        table = read_dynamic(runs, corner)
        rates = sorted({rate for _, _, rate in table})
        print(f"{corner}: peak dynamic error in %, at " + " ".join(f"{rate:g}" for rate in rates) + " rpm")
        for key in sorted({(t, a) for t, a, _ in table}):
            print(f"  {'through' if key[0] else 'rest':8} {key[1]:5d} nA " + " ".join(
                f"{table.get((*key, rate), float('nan')):7.3f}" for rate in rates))
        for through, style, turn in ((0, "-", "from rest on an axis"), (1, "--", "through an axis")):
            for amplitude, color in colors.items():
                rates = sorted(rate for t, a, rate in table if (t, a) == (through, amplitude))
                if not rates:
                    raise SystemExit(f"no dynamic runs at {corner} for {amplitude} nA, through = {through}")
                axis.loglog(rates, [table[(through, amplitude, rate)] for rate in rates], style, marker="o",
                            markersize=3, color=color, linewidth=1, label=f"{amplitude} nA, {turn}")
        # the function bench turns 90 degrees in 180 us
        axis.axvline(15 / 180e-6, color="grey", linestyle=":", linewidth=0.8)
        axis.set_title(LABELS[corner], fontsize=9)
        axis.set_xlabel("turning rate (rpm)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("peak dynamic error (% of reading)")
    axes[0].legend(fontsize=6, loc="upper left")
    figure.suptitle("Iout error while turning, less the static error at the same angle", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def mismatch_samples(runs):
    samples = []
    for folder in sorted((runs / "mismatch" / "spec" / "mismatch").glob(f"{TYPICAL}_sample_*")):
        match = re.search(r"^err_pct = (\S+)", (folder / "run.log").read_text(), re.MULTILINE)
        if not match:
            raise SystemExit(f"{folder} has no err_pct")
        samples.append(float(match.group(1)))
    if len(samples) < 2:
        raise SystemExit("fewer than two mismatch samples: run make plots")
    return np.array(samples)


def model_sigma(runs):
    log = (run_folder(runs, "model", "model", TYPICAL) / "command.log").read_text()
    match = re.search(r"^sigma_pct = (\S+)", log, re.MULTILINE)
    if not match:
        raise SystemExit("no sigma_pct in the model's typical run")
    return float(match.group(1))


def plot_mismatch(plt, runs, target):
    samples = mismatch_samples(runs)
    sigma = model_sigma(runs)
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.hist(samples, bins=np.arange(-3, 3.01, 0.4), color="tab:blue", alpha=0.7,
              label=f"{len(samples)} samples, sigma {np.std(samples, ddof=1):.2f} %")
    grid = np.linspace(-3, 3, 200)
    scale = len(samples) * 0.4 / (sigma * np.sqrt(2 * np.pi))
    axis.plot(grid, scale * np.exp(-0.5 * ((grid - np.mean(samples)) / sigma) ** 2), color="tab:red",
              label=f"model sigma {sigma:.2f} % about the same mean")
    axis.set_xlabel("error at 300 nA, 45 degrees (% of reading)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=7)
    axis.set_title("mismatch, tt, fixed seeds", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


def sign_off_folder(run, bench, corner, point):
    path = run / "spec" / bench / f"{corner}_{point}"
    if not path.is_dir():
        raise SystemExit(f"{path} is missing: run make signoff")
    return path


def plot_power(plt, run, target):
    """Iout after a 10 us supply ramp at 300 nA, and through the PD pulses at 100 nA."""
    figure, (ramp, wake) = plt.subplots(1, 2, figsize=(9, 3.2))
    for corner in CORNERS:
        for angle, style in ((45, "-"), (0, "--")):
            folder = sign_off_folder(run, "startup", corner, f"angle_{angle}_ramp_us_10")
            data = read_wrdata(folder / "startup.txt")
            label = f"{LABELS[corner]}, {angle} deg"
            ramp.plot(1e6 * data["time"], 1e9 * data["iout"], style, color=COLORS[corner], label=label,
                      linewidth=0.9)
            folder = sign_off_folder(run, "powerdown", corner, f"amplitude_1e-07_angle_{angle}")
            data = read_wrdata(folder / "powerdown.txt")
            wake.plot(1e6 * data["time"], 1e9 * data["iout"], style, color=COLORS[corner], label=label,
                      linewidth=0.9)
    ramp.set_xlim(0, 60)
    ramp.set_xlabel("time from the start of the ramp (us)")
    ramp.set_ylabel("Iout (nA)")
    ramp.set_title("supply ramp of 10 us, 300 nA", fontsize=9)
    ramp.legend(fontsize=6)
    wake.set_xlabel("time (us)")
    wake.set_ylabel("Iout (nA)")
    wake.set_title("PD high 10-70, 220-240 and 390-420 us; 100 nA, then 30 nA", fontsize=9)
    for axis in (ramp, wake):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


def read_octant(run, corner):
    """Worst error from 100 nA to 1 uA and error at 30 nA, in %, against (theta, phi) in degrees."""
    path = run / "spec" / "magnitude3" / corner / "run.log"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run make signoff")
    found = {}
    for match in re.finditer(r"^direction (\d+) (\d+) err_30n (\S+) err_1u \S+ worst_100n_1u (\S+)",
                             path.read_text(), re.MULTILINE):
        found[(int(match.group(1)), int(match.group(2)))] = (float(match.group(4)), float(match.group(3)))
    if len(found) != 43:
        raise SystemExit(f"{path}: {len(found)} directions, not 43")
    return found


def plot_octant(plt, run, target):
    """The three-input error over the octant at each corner, as the sign-off's magnitude3 bench
    printed it: worst from 100 nA to 1 uA (top) and at 30 nA, signed (bottom)."""
    angles = list(range(0, 91, 15))
    figure, axes = plt.subplots(2, 3, figsize=(10, 6.2))
    for column, corner in enumerate(CORNERS):
        found = read_octant(run, corner)
        for row, (index, title, limit) in enumerate(((0, "worst, 100 nA to 1 uA", 4),
                                                     (1, "at 30 nA, signed", 8))):
            # at phi = 90 every theta is the one direction along channel 3
            grid = np.array([[found[(theta if phi < 90 else 0, phi)][index] for theta in angles]
                             for phi in angles])
            axis = axes[row][column]
            image = axis.imshow(grid, origin="lower", cmap="coolwarm", vmin=-limit, vmax=limit,
                                extent=(-7.5, 97.5, -7.5, 97.5))
            for i, phi in enumerate(angles):
                for j, theta in enumerate(angles):
                    axis.text(theta, phi, f"{grid[i][j]:.1f}", ha="center", va="center", fontsize=6)
            axis.set_xticks(angles)
            axis.set_yticks(angles)
            axis.set_xlabel("theta, channel 1 to 2 (deg)", fontsize=7)
            axis.set_ylabel("phi, towards channel 3 (deg)", fontsize=7)
            axis.tick_params(labelsize=6)
            axis.set_title(f"{LABELS[corner]}: {title} (%)", fontsize=8)
            figure.colorbar(image, ax=axis, fraction=0.046, pad=0.04).ax.tick_params(labelsize=6)
    figure.tight_layout()
    figure.savefig(target, dpi=72)


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("surface", "plots", "dynamic", "power", "octant"):
        raise SystemExit("usage: plot_datasheet.py surface RUNS TARGET | plots RUNS DOC | dynamic RUNS TARGET"
                         " | power SIGNOFF_RUN TARGET | octant SIGNOFF_RUN TARGET")
    runs = Path(sys.argv[2])
    if sys.argv[1] == "surface":
        write_surface(runs, sys.argv[3])
        return
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    if sys.argv[1] == "dynamic":
        plot_dynamic(plt, runs, sys.argv[3])
        return
    if sys.argv[1] == "power":
        plot_power(plt, runs, sys.argv[3])
        return
    if sys.argv[1] == "octant":
        plot_octant(plt, runs, sys.argv[3])
        return
    doc = Path(sys.argv[3])
    plot_error_amplitude(plt, runs, doc / "error_amplitude.png")
    plot_rotation(plt, runs, doc / "rotation.png")
    plot_settling(plt, runs, doc / "settling.png")
    plot_mismatch(plt, runs, doc / "mismatch.png")


if __name__ == "__main__":
    main()
