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

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| magnitude error, 100 nA to 1 uA (error_range) | at most 4 % | 3.45 % | 62.5 % | 210.6 % | pending |
| magnitude error at 30 nA (error_30n) | at most 8 % | 6.84 % | 0.65 % | 820.2 % | pending |
| magnitude error, stretch (error_range_stretch) | at most 1.5 %, tt | 3.45 % | | | unmet, gates nothing |
| magnitude error at 10 nA, stretch (error_10n_stretch) | at most 8 %, tt | 39.0 % | | | unmet, gates nothing |
| mismatch sigma at 45 degrees, 300 nA, 20 samples (mismatch_sigma) | at most 3 % | 2.38 % | | | met |
| settling to 1 % after 1 uA to 100 nA (settling) | at most 20 us | 3.25 us | 3.73 us | 1.91 us | met |
| overshoot after the steps (stability) | at most 10 % | 0.005 % | 0.000 % | 0.016 % | met |
| start-up after a 10 us or 1 ms ramp (startup) | at most 50 us | 1.06 us | 5.20 us | 1.03 us | met |
| Iout change over 1.08 to 1.32 V (supply_rejection) | at most 2 % | 1.43 % | 12.2 % | 3.72 % | pending |
| supply current at 1 uA (supply_current) | at most 20 uA, tt | 7.64 uA | | | met |
| least saturation margin at 1.4 uA (headroom) | at least 0 mV, ss | | -265 mV | | pending |
| whole circuit, turning inputs, typical (function_typical) | at most 4 %, tt | 2.76 % | | | met |
| whole circuit, turning inputs (function) | at most 4 % | 2.76 % | 15.2 % | 41.5 % | pending |
| test-mode error, worst code (test_mode_error) | at most 5 % | 4.21 % | 36.0 % | 111.7 % | pending |
| pass bit (test_mode_pass) | at least 1 | 1 | 0 | 0 | pending |
| model against transistors (model_agreement) | at most 0.5 %, tt | | | | pending, model not built |
| sequencer bench, reset test, flow and slack (logic_*) | 0 failures, 0 unknown, 0 violations, slack at least 0 | | | | pending, not built |
| own: final Iout error after start-up (startup_final_error) | at most 4 % | 2.08 % | 11.8 % | 41.5 % | pending |
| own: bias current after start-up (startup_bias) | at most 3 % | 0.00004 % | 0.0006 % | 0.00004 % | met |
| own: code 0 low margin, mean less 3 sigma, 20 samples (window_low_margin) | at least 0 % | -2.05 % | | | pending |
| own: code 0 high margin, mean less 3 sigma, 20 samples (window_high_margin) | at least 0 % | -7.18 % | | | pending |

At the typical corner the magnitude error stays within 2.5 % down to 300 nA and grows
toward low currents because of an output floor of about 11 nA at zero input, as the plot
below shows (`make plots`, from the function and magnitude benches at tt).

![Iout against angle at 300 nA, and error against amplitude](doc/typical.png)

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
prints `signoff/pending` and runs `make test`. On this revision two runs took 139 s and 185 s up to the end of the sign-off, and the tests a few seconds more, on the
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
