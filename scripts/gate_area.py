#!/usr/bin/env python3
"""Gate area of each block of the top, W times L summed over its devices and subcircuits.

    python3 scripts/gate_area.py

Reads cells/ditvecmag.sp and the blocks' netlists. A transistor is a line whose model
name starts with sg13_; the kit's resistor and MIM capacitor are listed apart, and the
pad cell from the kit is left out. Sizes may be {expressions} of the
subcircuit's parameters.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.spice import logical_lines, spice_number  # noqa: E402

BLOCKS = ["bias", "inmirror", "tlcore", "outmirror", "testdac", "comparator"]
PASSIVES = ("rppd", "cap_cmim")
passives = []


def value(text, params):
    """A size, plain or as an {expression} of the subcircuit's parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expression = re.sub(r"(\d+(?:\.\d*)?(?:meg|[tgkmunpf]))\b",
                            lambda m: repr(spice_number(m.group(1))), text[1:-1].lower())
        return float(eval(expression, {"__builtins__": {}}, dict(params)))
    return spice_number(text)


def subcircuits(text):
    found, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            defaults = dict(w.lower().split("=", 1) for w in words[2:] if "=" in w)
            found[name] = (defaults, [])
        elif head == ".ends":
            name = None
        elif name and head.startswith("x"):
            found[name][1].append(words)
    return found


def area_um2(name, library, params=None):
    defaults, members = library[name]
    scope = {key: value(text, {}) for key, text in defaults.items()}
    scope.update(params or {})
    total = 0.0
    for words in members:
        sizes = dict(w.lower().split("=", 1) for w in words if "=" in w)
        model = next(w.lower() for w in reversed(words) if "=" not in w)
        if model.startswith("sg13_"):
            m = value(sizes.get("m", "1"), scope)
            total += value(sizes["w"], scope) * value(sizes["l"], scope) * m * 1e12
        elif model in PASSIVES:
            passives.append(f"{name} {words[0]} {model} " + " ".join(
                f"{key}={sizes[key]}" for key in ("w", "l", "b") if key in sizes))
        elif model in library:
            given = {key: value(text, scope) for key, text in sizes.items()}
            total += area_um2(model, library, given)
        else:
            raise ValueError(f"{name}: {words[0]} is neither a device nor a known subcircuit")
    return total


def main():
    library = {}
    for block in BLOCKS:
        library.update(subcircuits((ROOT / "cells" / f"{block}.sp").read_text()))
    top = subcircuits((ROOT / "cells" / "ditvecmag.sp").read_text())["ditvecmag"][1]
    counts = {}
    for words in top:
        model = words[-1].lower()
        if model in BLOCKS:
            counts[model] = counts.get(model, 0) + 1
    if set(counts) != set(BLOCKS):
        sys.exit(f"gate_area: the top lacks {', '.join(sorted(set(BLOCKS) - set(counts)))}")
    total = 0.0
    for block in BLOCKS:
        each = area_um2(block, library)
        total += each * counts[block]
        print(f"{block:12s} {counts[block]} x {each:9.1f} um2")
    print(f"{'all':12s}     {total:9.1f} um2")
    for line in sorted(set(passives)):
        print(f"passive: {line}")


if __name__ == "__main__":
    main()
