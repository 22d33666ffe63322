#!/usr/bin/env python3
"""Types out benches/core_replica.sp from the devices of cells/tlcore.sp."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def devices(netlist):
    """Device lines of the tlcore subcircuit, as (name, nets, model, parameters)."""
    inside = False
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == "tlcore":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            if len(words) < 6:
                raise ValueError(f"device line too short: {line}")
            found.append((words[0].lower(), [net.lower() for net in words[1:5]], words[5], words[6:]))
    if not found:
        raise ValueError("no tlcore devices found")
    return found


def replica(netlist):
    found = devices(netlist)
    nets = sorted({net for _, terminals, _, _ in found for net in terminals})
    lines = [
        "* ditvecmag core replica for the benches, typed out by scripts/core_replica.py from",
        "* cells/tlcore.sp. Benches set each vr_ source to the core's own net voltage, so every",
        "* replica carries its device's operating point and can be probed by name, which the",
        "* renumbered devices of the extracted core cannot.",
        "",
    ]
    lines += [f"vr_{net} r_{net} 0 0" for net in nets]
    lines.append("")
    for name, terminals, model, parameters in found:
        nodes = " ".join(f"r_{net}" for net in terminals)
        lines.append(" ".join([f"xr{name[1:]}", nodes, model] + parameters))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    source = ROOT / "cells" / "tlcore.sp"
    target = ROOT / "benches" / "core_replica.sp"
    text = replica(source.read_text())
    if len(sys.argv) > 1 and sys.argv[1] == "--check":
        if not target.exists() or target.read_text() != text:
            sys.exit(f"{target} is stale: run scripts/core_replica.py")
    else:
        target.write_text(text)
