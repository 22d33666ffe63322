"""ngspice runs of the model's decks, and the device lines that they copy from the netlist."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"

# Each ngspice run loads the kit's compiled models itself and keeps to one thread.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set numdgt=10
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


class SimulationError(RuntimeError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subcircuit(netlist, name):
    """Device lines of one subcircuit, as lists of words."""
    inside = False
    found = []
    for line in logical_lines(netlist):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == name.lower()
        elif head == ".ends":
            inside = False
        elif inside and head[0] == "x":
            found.append(words)
    if not found:
        raise SimulationError(f"subcircuit {name} not found or empty in the netlist")
    return found


def device_by_name(netlist, cell, name):
    lines = [w for w in subcircuit(netlist, cell) if w[0].lower() == name.lower()]
    if len(lines) != 1:
        raise SimulationError(f"device {name} of {cell} not found")
    return lines


def diode_fingers(netlist, cell, gate, rail):
    """Fingers of a diode from gate to rail, however extraction numbered or turned them."""
    lines = []
    for words in subcircuit(netlist, cell):
        drain, g, source, bulk = (w.lower() for w in words[1:5])
        if g == gate and {drain, source} == {gate, rail} and bulk == rail:
            lines.append(words)
    if not lines:
        raise SimulationError(f"no diode {gate} to {rail} in {cell}")
    return lines


def parameter(words, key):
    for word in words[6:]:
        if word.lower().startswith(key + "="):
            return spice_number(word.split("=", 1)[1])
    raise SimulationError(f"{words[0]} has no {key}")


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise SimulationError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def device_subckt(name, lines):
    """A three-terminal subcircuit (d g s, bulk on s) made of the given fingers."""
    body = [f".subckt {name} d g s"]
    for index, words in enumerate(lines):
        body.append(" ".join([f"x{index}", "d", "g", "s", "s"] + words[5:]))
    body.append(f".ends {name}")
    return "\n".join(body)


def gate_area_um2(lines):
    return sum(parameter(w, "w") * parameter(w, "l") * 1e12 for w in lines)


def run(name, deck, values, workdir, decks=DECKS):
    """Run DECKS/DECK.sp with its {{...}} fields filled, and return its 'tag numbers' lines."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (workdir / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    text = (Path(decks) / f"{deck}.sp").read_text()
    for key, value in dict(values, root=ROOT).items():
        text = text.replace("{{" + key + "}}", str(value))
    if "{{" in text:
        raise SimulationError(f"{deck}: a field was left unfilled")
    path = workdir / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "timestep too small" in line]
    if result.returncode != 0 or errors or f"{deck} done" not in log:
        raise SimulationError(f"{name}: ngspice failed ({'; '.join(errors[:3]) or result.returncode})")
    return parse(log)


def parse(log):
    """Lines 'tag v1 v2 ...' grouped by tag. A word that is no number reads as NaN, so that a
    garbled line is refused where it is used rather than dropped."""
    rows = {}
    for line in log.splitlines():
        words = line.split()
        if not words or not re.fullmatch(r"[a-z][a-z0-9_]*", words[0]):
            continue
        numbers = []
        for word in words[1:]:
            try:
                numbers.append(float(word))
            except ValueError:
                numbers.append(float("nan"))
        rows.setdefault(words[0], []).append(numbers)
    return rows
