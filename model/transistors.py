"""The whole circuit on transistors, for the model's comparison."""

from model import spice
from model.blocks import fill, rows

AMPLITUDES = [3e-8, 5e-8, 7e-8, 1e-7, 1.5e-7, 2e-7, 3e-7, 5e-7, 7e-7, 1e-6]

# deck, tag of its lines and number of inputs
RUNS = {"points": ("point", 2), "points3": ("point3", 3)}


def points(result, tag, channels):
    """Rows of amplitude, each pin's current and Iout, one an amplitude."""
    found = rows(result, tag, channels + 2)
    if len(found) != len(AMPLITUDES):
        raise spice.SimulationError(f"the '{tag}' run did not reach every amplitude")
    return found


def transistor_points(corner, deck="points"):
    tag, channels = RUNS[deck]
    amplitudes = " ".join(f"{amplitude:g}" for amplitude in AMPLITUDES)
    result = spice.run(deck, deck, fill(corner, {"amplitudes": amplitudes}), corner.workdir)
    return points(result, tag, channels)
