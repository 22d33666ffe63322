#!/usr/bin/env python3
"""Types out benches/signal_replica.sp from the top and its signal-path blocks."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# devices that carry the signal, by block; None takes every device of the block
SIGNAL_PATH = {
    "tlcore": None,
    "inmirror": ["xmpd", "xmpo", "xmpcd", "xmpc", "xmnd", "xmno", "xmnc"],
    "outmirror": ["xmcd", "xmc0", "xmca", "xmcb", "xmcc"],
}


def logical_lines(netlist):
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line for line in lines if line and not line.startswith("*")]


def subcircuits(netlist):
    """Each subcircuit as (ports, instance and device lines split into words), by name."""
    found, name = {}, None
    for line in logical_lines(netlist):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            found[name] = ([port.lower() for port in words[2:] if "=" not in port], [])
        elif keyword == ".ends":
            name = None
        elif name and keyword[0] == "x":
            found[name][1].append([word.lower() for word in words])
    return found


def replica(top_netlist, block_netlists):
    top = subcircuits(top_netlist).get("ditvecmag")
    if top is None:
        raise ValueError("no ditvecmag subcircuit in the top netlist")
    top_ports, instances = top
    blocks = {}
    for text in block_netlists:
        blocks.update(subcircuits(text))

    def bench_net(net):
        return net if net in top_ports else f"xdut.{net}"

    followers, devices = {}, []
    for words in instances:
        instance, block = words[0], words[-1]
        if block not in SIGNAL_PATH:
            continue
        if block not in blocks:
            raise ValueError(f"{instance}: no netlist for block {block}")
        ports, members = blocks[block]
        nets = words[1:-1]
        if len(nets) != len(ports):
            raise ValueError(f"{instance}: {len(nets)} nets for the {len(ports)} ports of {block}")
        mapping = {port: bench_net(net) for port, net in zip(ports, nets)}
        wanted = SIGNAL_PATH[block]
        kept = [member for member in members if wanted is None or member[0] in wanted]
        if wanted is not None and len(kept) != len(wanted):
            raise ValueError(f"{instance}: {block} lacks some of {', '.join(wanted)}")
        for member in kept:
            if len(member) < 6:
                raise ValueError(f"device line too short: {' '.join(member)}")
            terminals = []
            for net in member[1:5]:
                node = mapping.get(net, f"xdut.{instance}.{net}")
                followers.setdefault(node, "r_" + node.replace(".", "_"))
                terminals.append(followers[node])
            devices.append(" ".join([f"xr_{instance}_{member[0]}"] + terminals + member[5:]))
    if not devices:
        raise ValueError("the top holds no signal-path block")

    lines = [
        "* ditvecmag signal-path replica for the headroom benches, typed out by",
        "* scripts/signal_replica.py from cells/ditvecmag.sp and its blocks. Each replica sits at",
        "* its device's terminal voltages through unity followers on the top's nets, so it",
        "* carries the same operating point and can be read by name when the blocks are drawn.",
        "",
    ]
    lines += [f"e_{name[2:]} {name} 0 {node} 0 1" for node, name in sorted(followers.items())]
    lines.append("")
    lines += devices
    return "\n".join(lines) + "\n"


def build():
    cells = ROOT / "cells"
    return replica((cells / "ditvecmag.sp").read_text(),
                   [(cells / f"{block}.sp").read_text() for block in SIGNAL_PATH])


if __name__ == "__main__":
    target = ROOT / "benches" / "signal_replica.sp"
    text = build()
    if len(sys.argv) > 1 and sys.argv[1] == "--check":
        if not target.exists() or target.read_text() != text:
            sys.exit(f"{target} is stale: run scripts/signal_replica.py")
    else:
        target.write_text(text)
