#!/usr/bin/env python3
"""Step-response figures from a transient written by ngspice's wrdata."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first line must name the columns, starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a word that is not a number") from None
        if len(row) != len(names) or not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}: line {number} has {len(row)} values for {len(names)} columns")
        rows.append(row)
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def final_value(time, signal, start, stop):
    """Mean over the last tenth of the window from start to stop."""
    window = (time >= start + 0.9 * (stop - start)) & (time <= stop)
    if not window.any():
        raise MeasureError(f"no sample between {start:g} s and {stop:g} s")
    return float(np.mean(signal[window]))


def settling_time(time, signal, start, stop, tolerance=0.01):
    """Time after start until the signal stays within tolerance of its final value in the window."""
    final = final_value(time, signal, start, stop)
    if final == 0:
        raise MeasureError("the final value is zero, so a relative band has no width")
    window = (time >= start) & (time <= stop)
    outside = np.abs(signal[window] - final) > tolerance * abs(final)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times = time[window]
    if last + 1 >= len(times):
        raise MeasureError("the signal is still outside the band at the end of the window")
    return float(times[last + 1] - start)


def overshoot(time, signal, start, stop):
    """Largest excursion beyond the final value, as a share of the step, in percent."""
    before = (time < start) & (time >= start - 0.1 * (stop - start))
    if not before.any():
        raise MeasureError(f"no sample just before {start:g} s")
    initial = float(np.mean(signal[before]))
    final = final_value(time, signal, start, stop)
    step = final - initial
    if step == 0:
        raise MeasureError("the step has no height")
    window = (time >= start) & (time <= stop)
    beyond = (signal[window] - final) / step
    return 100.0 * max(0.0, float(np.max(beyond)))


def parse_step(text, time):
    """A window given as START,STOP or START,STOP,LABEL, in seconds; STOP may be end."""
    words = text.split(",")
    if len(words) not in (2, 3):
        raise MeasureError(f"the window {text} is not START,STOP or START,STOP,LABEL")
    start = float(words[0])
    stop = time[-1] if words[1] == "end" else float(words[1])
    if not time[0] < start < stop <= time[-1] * 1.0001:
        raise MeasureError(f"the window {text} is not inside the run")
    label = words[2] if len(words) == 3 else None
    if label is not None and not re.fullmatch(r"[a-z0-9_]+", label):
        raise MeasureError(f"the label of the window {text} is not lower-case letters, digits and underscores")
    return start, stop, label


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("column")
    parser.add_argument("--step", action="append", required=True,
                        help="one step window, as START,STOP in seconds (STOP may be end), with an optional "
                             "third word that labels its own settle_LABEL_us and overshoot_LABEL_pct")
    parser.add_argument("--settle-step", type=int, default=0, help="the window whose settling time is printed")
    parser.add_argument("--name", default="settle_us")
    parser.add_argument("--tolerance", type=float, default=0.01)
    parser.add_argument("--overshoot", action="store_true", help="also print the largest overshoot of the windows")
    args = parser.parse_args(argv)
    try:
        data = read_wrdata(args.file)
        if args.column not in data:
            raise MeasureError(f"{args.file} has no column {args.column}")
        time, signal = data["time"], data[args.column]
        windows = [parse_step(text, time) for text in args.step]
        labels = [label for _, _, label in windows if label is not None]
        if len(set(labels)) != len(labels):
            raise MeasureError("two windows have the same label")
        if not 0 <= args.settle_step < len(windows):
            raise MeasureError(f"there is no window {args.settle_step}")
        settling = [settling_time(time, signal, start, stop, args.tolerance) for start, stop, _ in windows]
        figures = [(args.name, 1e6 * settling[args.settle_step])]
        if args.overshoot:
            overshoots = [overshoot(time, signal, start, stop) for start, stop, _ in windows]
            figures.append(("overshoot_pct", max(overshoots)))
        for index, (_, _, label) in enumerate(windows):
            if label is not None:
                figures.append((f"settle_{label}_us", 1e6 * settling[index]))
                if args.overshoot:
                    figures.append((f"overshoot_{label}_pct", overshoots[index]))
    except (MeasureError, OSError, ValueError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
