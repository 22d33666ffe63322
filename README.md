# ditvecmag

ditvecmag is a current-mode vector-magnitude IP for IHP SG13G2. It takes the cosine and
sine currents of a magnetic angle encoder, I1 = A cos θ and I2 = A sin θ, and returns
Iout = sqrt(I1² + I2²) = A, so the chip can watch field strength without digitising both
channels. The core is a weak-inversion translinear vector-length circuit of sg13_lv
PMOS devices (Charge-Based MOS Transistor Modeling, Enz and Vittoz, section 8.4.3), with
two loops that share M0 and every device in its own n-well tied to its source. Around
it sit the input and output mirrors, a beta-multiplier bias, a test DAC with window
references, a current comparator and a small SystemVerilog test sequencer.

```
 IN1 ─[inmirror]─ Q1 ┐                          ┌─ IOUT      (to the chip)
                     ├─[tlcore]─ DC ─[outmirror]─┼─ IOUT_PAD  (to sg13g2_IOPadAnalog)
 IN2 ─[inmirror]─ Q2 ┘                          └─ ICMP ─┐
   ▲    ▲                                                 [comparator]── CMP ──► sequencer
   └─┬──┘ test currents (EN1, EN2)   IREF (1.35 or 1.48 × Itest) ──┘               │
   [testdac] ◄── D0, D1, SEL_HI ◄───────────────────────────────────────────────┘
   [bias] ── VBN (DAC units, follower sinks), VBP (comparator), VBCP (cascode on DC)
```

This revision is the first cut of the whole circuit on transistors. It does its job at
the typical corner. The slow, cold and fast, hot corners still miss several rows, for
the reasons given in `signoff/pending` and `doc/design_notes.rst`, and the core is not
drawn yet.

## Results

Every figure below comes from the schematic (no block is extracted yet) and from one run
of `signoff run signoff/ditvecmag.toml` on this revision, the run that CI makes (its
report is `build/signoff/ditvecmag/report.json`). Corners: tt is tt, 27 C, 1.2 V; ss is
ss, -20 C, 1.08 V; ff is ff, 85 C, 1.32 V. Rows marked "own" are the project's, not the
specification's.

RESULTS_TABLE

## Using it

`signoff` is a tool this project needs. It runs the benches at every corner and holds
each figure to the specification, and its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

On a fresh machine with the kit, ngspice, Icarus Verilog and `signoff` installed, two
commands do all the set-up:

| command | what it does |
|---|---|
| `make demo` | builds the sequencer, runs the whole circuit at the typical corner with the inputs turning from 0 to 90 degrees at 300 nA, and prints Iout against angle |
| `make test` | runs the project's own tests (the measurement script of the step benches) |

`make signoff` runs the whole sign-off, `make early` prints the Early voltages of
`doc/early_voltages.rst`, and `make lock` copies the locked limits. CI (`.ci/run`) installs
what it uses, builds everything, runs `signoff run` on each configuration in `signoff/`,
prints `signoff/pending` and runs `make test`. On this revision it took CI_WALL_TIME on the
8-core machine of the session that made it.

## Pins

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IN1, IN2 | current sink | channel currents, 0 to 1.4 uA, pin near VDD minus one PMOS VSG |
| IOUT | current sink | magnitude to the chip, loaded by a PMOS diode |
| IOUT_PAD | current sink | copy of IOUT for the analog pad |
| EN1, EN2 | digital in | steer the test current into IN1 and IN2 |
| D0, D1, SEL_HI, CMP_EN | digital in | test code, reference select and comparator enable, from the sequencer |
| CMP | digital out | 1 when ICMP exceeds IREF |

## Files

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `ditvecmag.sp` |
| `rtl/test_sequencer.sv` | the test sequencer, run in ngspice through d_cosim and Icarus |
| `benches/` | ngspice decks, one a figure group, and `measure.py` for the step benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of `measure.py`, and the planted fault under `tests/faults/` |
| `doc/` | design review findings, design notes and the Early-voltage table |
