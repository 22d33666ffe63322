#!/usr/bin/env python3
"""Types out the starting guesses of the window benches' operating points.

With mismatch, the operating point of the whole top needs gmin stepping, which fails on a
few samples in a hundred (doc/design_notes.rst, window benches). Started from the nominal
solution of its own corner, Newton converges in a few iterations instead. This script runs
the nominal operating point of each window bench at each corner of the limits and at each
of its cases (code, and pair for the three-input window), and writes one .nodeset line a
node, whose value picks the case by the deck's parameters and the corner by its supply.

A guess moves no result: the operating point is solved in full from it, and a stale or
missing guess only costs iterations. The nodes inside the drawn core are left out, because
extraction names them. Run it again (make nodesets) after a change in the cells.

    python3 scripts/window_nodesets.py [--jobs N]
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["bias", "inmirror", "tlcore", "outmirror", "testdac", "comparator"]

# bench: (cases as parameter dictionaries, the parameter that the nodeset line selects on)
BENCHES = {
    "window": [{"code": 0}, {"code": 3}],
    "window3": [{"pair": 13, "code": 0}, {"pair": 13, "code": 3},
                {"pair": 23, "code": 0}, {"pair": 23, "code": 3}],
}

# nodes left to Newton: the drawn core's own nets, and the ground nets
SKIPPED = re.compile(r"^(xdut\.xcore\.|vss$|sub!$|0$)")


def kit():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "ditvecmag.limits.toml").read_text())
    return limits["corner"]


def spice_options():
    config = tomllib.loads((ROOT / "signoff" / "ditvecmag.toml").read_text())
    return config["spice"]["options"]


def header(corner):
    models = kit() / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"),
                ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
                ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"),
                ("cornerDIO.lib", f"dio_{process}")]
    lines = [f"* nominal operating point at {corner['name']}"]
    lines += [f".lib {models / name} {section}" for name, section in sections]
    lines.append(f".include {models / 'sg13g2_bondpad.lib'}")
    lines.append(f".option {spice_options()}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    lines.append(f".include {kit() / 'libs.ref' / 'sg13g2_io' / 'spice' / 'sg13g2_io.spi'}")
    lines += [f".include {ROOT / 'cells' / (cell + '.sp')}" for cell in CELLS]
    return "\n".join(lines)


def deck(bench, corner, case):
    """The bench without its control block and its guesses, asked for the operating point."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    text = re.sub(r"^\.control.*?^\.endc\n", "", text, flags=re.S | re.M)
    text = re.sub(r"^\.include \S*_nodesets\.sp\n", "", text, flags=re.M)
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M)
    text = re.sub(r"^\.save .*$", "", text, flags=re.M)
    text = re.sub(r"^\.include (\S+)", lambda m: f".include {ROOT / 'benches' / m.group(1)}",
                  text, flags=re.M)
    text = re.sub(r"^\.param .*$", "", text, count=1, flags=re.M)
    params = " ".join(f"{key}={value}" for key, value in case.items())
    return (f"{header(corner)}\n.param {params}\n{text}\n"
            ".control\noptran 1 1 1 0 10u 0\nop\nprint all\necho \"nodesets done\"\n.endc\n.end\n")


def operating_point(job):
    bench, corner, case, workdir = job
    workdir.mkdir(parents=True, exist_ok=True)
    osdi = kit() / "libs.tech" / "ngspice" / "osdi"
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\nset numdgt=8\n" +
        "".join(f"osdi {osdi / name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    (workdir / "op.sp").write_text(deck(bench, corner, case))
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / "op.log").write_text(log)
    if result.returncode != 0 or "nodesets done" not in log or re.search(r"^\s*error", log, re.I | re.M):
        raise SystemExit(f"window_nodesets: {bench} at {corner['name']} {case}: ngspice failed, "
                         f"see {workdir / 'op.log'}")
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z0-9_.!]+) = ([-+0-9.eE]+)\s*", line)
        if match and not SKIPPED.match(match.group(1)):
            values[match.group(1)] = float(match.group(2))
    if len(values) < 50:
        raise SystemExit(f"window_nodesets: {bench} at {corner['name']} {case}: "
                         f"only {len(values)} node voltages read")
    return values


def choose(options, keys):
    """A nested conditional over the parameters, from a list of (case, value)."""
    if len(options) == 1:
        return f"{options[0][1]:.6g}"
    key = keys[0]
    choices = sorted({case[key] for case, _ in options})
    if len(choices) == 1:
        return choose(options, keys[1:])
    first = [o for o in options if o[0][key] == choices[0]]
    rest = [o for o in options if o[0][key] != choices[0]]
    return f"({key} == {choices[0]} ? {choose(first, keys[1:])} : {choose(rest, keys)})"


def own_nodesets(bench):
    """Nodes that the bench's deck already guesses itself."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    return {name.lower() for line in re.findall(r"^\.nodeset .*$", text, flags=re.M)
            for name in re.findall(r"v\(([^)]+)\)", line)}


def write(bench, corner_list, results):
    cases = BENCHES[bench]
    keys = list(cases[0])
    nodes = sorted(set.intersection(*(set(results[(c["name"], i)]) for c in corner_list
                                      for i in range(len(cases)))) - own_nodesets(bench))
    # The corners differ in their supply, which selects the guess: the lowest supply takes the
    # first corner below the middle of its neighbours, and so on.
    ordered = sorted(corner_list, key=lambda c: c["vdd"])
    lines = [f"* Starting guesses of the {bench} bench's operating point, typed out by",
             "* scripts/window_nodesets.py from the nominal operating point at each corner and case.",
             "* The supply picks the corner and the deck's parameters the case; a guess moves no",
             "* result, and a stale one only costs iterations.", ""]
    for node in nodes:
        def at(corner):
            return choose([(case, results[(corner["name"], i)][node])
                           for i, case in enumerate(cases)], keys)
        expression = at(ordered[-1])
        for low, high in reversed(list(zip(ordered, ordered[1:]))):
            threshold = (low["vdd"] + high["vdd"]) / 2
            expression = f"(vdd < {threshold:.3f} ? {at(low)} : {expression})"
        lines.append(f".nodeset v({node})={{{expression}}}")
    (ROOT / "benches" / f"{bench}_nodesets.sp").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    corner_list = corners()
    if len({c["vdd"] for c in corner_list}) != len(corner_list):
        sys.exit("window_nodesets: two corners share a supply, so it can't pick the guess")
    with tempfile.TemporaryDirectory() as tmp:
        jobs = [(bench, corner, case, Path(tmp) / f"{bench}_{corner['name']}_{i}")
                for bench, cases in BENCHES.items() for corner in corner_list
                for i, case in enumerate(cases)]
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            found = list(pool.map(operating_point, jobs))
        for bench in BENCHES:
            results = {(corner["name"], i): values
                       for (b, corner, case, _), values in zip(jobs, found) if b == bench
                       for i in [BENCHES[bench].index(case)]}
            write(bench, corner_list, results)
            print(f"benches/{bench}_nodesets.sp")


if __name__ == "__main__":
    main()
