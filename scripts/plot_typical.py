#!/usr/bin/env python3
"""Main curves at the typical corner, from the function and magnitude benches' runs."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUNS = Path("build/signoff/ditvecmag.sim")
CORNER = "tt_27C_1v20"


def rotation():
    path = RUNS.parent / f"ditvecmag.sim.function/spec/function/{CORNER}/function.txt"
    data = np.loadtxt(path, skiprows=1)
    time, iout, error = data[:, 0], data[:, 1], data[:, 2]
    keep = (time >= 20e-6) & (time <= 200e-6)
    return 90 * (time[keep] - 20e-6) / 180e-6, 1e9 * iout[keep], error[keep]


def magnitude_points():
    path = RUNS.parent / f"ditvecmag.sim.magnitude/spec/magnitude/{CORNER}/run.log"
    rows = [line.split() for line in path.read_text().split("\n") if line.startswith("point ")]
    if not rows:
        raise SystemExit(f"{path} holds no points")
    return {(float(row[1]), float(row[2])): float(row[6]) for row in rows}


def main():
    angle, iout, error = rotation()
    points = magnitude_points()
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))

    left.plot(angle, iout, color="tab:blue")
    left.set_xlabel("angle (degrees)")
    left.set_ylabel("Iout (nA)", color="tab:blue")
    left.set_ylim(280, 320)
    twin = left.twinx()
    twin.plot(angle, error, color="tab:red")
    twin.set_ylabel("error (% of reading)", color="tab:red")
    twin.set_ylim(-5, 5)
    left.set_title("300 nA turning from 0 to 90 degrees")

    amplitudes = sorted({amplitude for amplitude, _ in points})
    for angle_shown in (0, 45):
        right.semilogx([1e9 * a for a in amplitudes], [points[(a, angle_shown)] for a in amplitudes],
                       marker="o", label=f"{angle_shown} degrees")
    right.axhline(4, color="grey", linestyle="--", linewidth=0.8)
    right.set_xlabel("amplitude (nA)")
    right.set_ylabel("|error| (% of reading)")
    right.set_ylim(0, 12)
    right.legend()
    right.set_title("error against amplitude, DAC off")

    figure.suptitle("ditvecmag, extracted core in the whole circuit, tt 27 C 1.2 V")
    figure.tight_layout()
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "doc/typical.png")
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
