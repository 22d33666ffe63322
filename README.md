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
 IN1 ─[inmirror]─ Q1 ┐                   ┌─[outmirror]─ IOUT      (sourced, to the chip)
                     ├─[tlcore]─ O1..O3 ─┼─[outmirror]─ IOUT_PAD  (sourced, to sg13g2_IOPadAnalog)
 IN2 ─[inmirror]─ Q2 ┘    DC ─ cascode   └─[outmirror]─ ICMP ──┐
   ▲    ▲                     to VSS                            [comparator]── CMP ──► sequencer
   └─┬──┘ test currents (EN1, EN2)   IREF (sunk, 1.35 or 1.48 × Itest) ┘             │
   [testdac] ◄── D0, D1, SEL_HI ◄──────────────────────────────────────────────────┘
   [bias] ── VBN (DAC line), VBP (comparator), VBCP (output and M0 cascodes),
             VBCD (cascode on DC), VBCI (pin cascodes), VBCR (return cascode, a replica of Q)
```

The loops are referenced to VDD. Each channel's current is copied at the pin by a
long-channel PMOS mirror, and returned into Qi by a thick-oxide NMOS mirror
(sg13_hv_nmos, which leaks picoamperes at 85 C where the thin-oxide NMOS leaks hundreds
of nanoamperes). The output is taken from three PMOS copies of M0 in M0's well, each
behind a PMOS cascode, and MC1 and MC2 drain through a PMOS cascode to VSS. Every diode
that a copy follows (the pin diode, the return diode and M0) drains through a cascode of
its own with the diode connection taken above it, so the diode's drain sits at its
copy's level wherever the supply allows, and the diode is a plain one elsewhere. In test mode ICMP and the DAC's sunk reference meet on the comparator's input node
with no mirror between them. The core (`cells/tlcore.sp`) is drawn by
`scripts/layout/tlcore.py` from the kit's PCells as a common-centroid array with
dummies, and every bench simulates its extracted netlist inside the whole circuit.

![Layout of the translinear core, 122 x 61 um](doc/tlcore_layout.png)

The picture comes from `make layout-png`.

## Results

The datasheet, `doc/datasheet.rst`, gives every row with its figure at each corner, the
main curves, the model's parameters, the loop devices' operating points and the Early
voltages. The figures below come from one run of `signoff run signoff/ditvecmag.toml` on
this revision, which ended in SIGNOFF PASS (its report is
`build/signoff/ditvecmag/report.json`). Every analog bench simulates the extracted core
(capacitance only, from Magic) inside the whole circuit, with the other blocks as
schematics. The sign-off labels these rows "met on the schematic", because it calls a
netlist extracted only when every block is. Corners: tt is tt, 27 C, 1.2 V; ss is ss,
-20 C, 1.08 V; ff is ff, 85 C, 1.32 V. Rows marked "own" are the project's, not the
specification's.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| magnitude error, 100 nA to 1 uA (error_range) | at most 4 % | 1.28 % | 1.99 % | 1.88 % | met |
| magnitude error at 30 nA (error_30n) | at most 8 % | 0.82 % | 0.30 % | 5.92 % | met |
| magnitude error, stretch (error_range_stretch) | at most 1.5 %, tt | 1.28 % | | | met, gates nothing |
| magnitude error at 10 nA, stretch (error_10n_stretch) | at most 8 %, tt | 1.41 % | | | met, gates nothing |
| mismatch sigma at 45 degrees, 300 nA, 20 samples (mismatch_sigma) | at most 3 % | 0.87 % | | | met (model: 0.80 %) |
| settling to 1 % after 1 uA to 100 nA (settling) | at most 20 us | 12.0 us | 10.1 us | 14.7 us | met |
| overshoot after the steps, 100 nA to 1.4 uA (stability) | at most 10 % | 0.00002 % | 0.00002 % | 0.00002 % | met |
| start-up after a 10 us ramp (startup; after 1 ms it is 0 us) | at most 50 us | 8.6 us | 15.6 us | 5.1 us | met |
| Iout change over 1.08 to 1.32 V (supply_rejection) | at most 2 % | 0.30 % | 0.17 % | 0.32 % | met |
| supply current at 1 uA (supply_current) | at most 20 uA, tt | 7.35 uA | | | met |
| least saturation margin at 1.4 uA (headroom) | at least 0 mV, ss | | 67.3 mV | | met |
| whole circuit, turning inputs, typical (function_typical) | at most 4 %, tt | 1.00 % | | | met |
| whole circuit, turning inputs (function) | at most 4 % | 1.00 % | 0.83 % | 1.31 % | met |
| test-mode error, worst code (test_mode_error) | at most 5 % | 1.17 % | 1.36 % | 1.77 % | met |
| pass bit (test_mode_pass) | at least 1 | 1 | 1 | 1 | met |
| model against transistors, of 1 uA (model_agreement) | at most 0.5 %, tt | 0.067 % | | | met (model) |
| sequencer testbench and reset test in Icarus (logic_bench, logic_reset) | 0 failures, 0 unknown output bits | 0, 0 | | | met |
| sequencer in the stock flow (logic_routing, logic_slack_slow, logic_slack_fast) | 0 violations, slack at least 0 | 0, 0.355 ns slow, 0.118 ns fast | | | met |
| own: final Iout error after start-up (startup_final_error) | at most 4 % | 0.25 % | 0.68 % | 0.70 % | met |
| own: bias current after start-up (startup_bias) | at most 3 % | 0.00004 % | 0.0009 % | 0.0003 % | met |
| own: window low margin, codes 0 and 3, mean less 3 sigma, 20 samples (window_low_margin) | at least 0 % | 1.63 % | 0.96 % | 2.57 % | met |
| own: window high margin, codes 0 and 3, mean less 3 sigma, 20 samples (window_high_margin) | at least 0 % | 0.87 % | 0.53 % | 0.71 % | met |

The window rows give the lesser of codes 0 and 3 at each corner. All four margins at
every corner and code, their sigma, and the sigma budget term by term (transistors and
model side by side) are in the datasheet's Test mode section. The model bench prints the
same budget at its corner, and at ss, code 0, it gives 1.12 % and 1.02 % for the low and
high margins against 1.15 % and 1.05 % from the 20 samples. The error from 1 to 1.4 uA,
above the specified range, is 1.71 %, 2.52 % and 0.70 % at tt, ss and ff (magnitude
bench, err_1u4_pct, no row).

The core alone has a configuration of its own, `signoff/tlcore.toml` (kind analog), which
runs the kit's DRC, LVS against `cells/tlcore.sp` and extraction, and holds the core's
vector-length error at 45 degrees from 30 nA to 1 uA, with test currents at its ports,
to 5 %. Its sign-off passes with 4.66 % (extracted, worst at ff), 7442 um2 and 474 fF of
wiring. M0's drain leaves the core as its own port DM0, beside N0, for M0's cascode in
the output mirror. The script `scripts/layout/rules.py` measures LU.b and the spacing beside wide
metal lines on the drawn core (`make rules`), because the kit's deck as run leaves its
latch-up rules out. The core has no N+ area outside a well, so LU.b measures none there.

The figures closest to their limits are where a change would show first: the error at
30 nA on the fast, hot corner (5.92 % against 8 %), the settling on the same corner
(14.7 us against 20 us) and the high window margin at code 0 on the slow, cold corner
(0.53 % above zero). The static error from 100 nA to 1 uA stays within the architecture's
own 2 % at every corner (1.99 % on ss). Its other targets (window margins of 1 %, 1 % at
45 degrees over the test-mode range, 4 % at 30 nA, settling within 10 us) are not reached.
`doc/design_notes.rst` records the attempts, and `signoff/pending` lists each with its
best figure.

The model (`model/`, numpy and scipy) computes the error curve from the translinear loop
with the circuit's own non-idealities, each taken from block simulations at the bench's
corner, and runs as the command bench `model`. Its curve follows the transistors within
0.067 % of 1 uA at the typical corner (the locked row), and within 0.031 % and 0.165 % at
ss and ff in the `make plots` runs. It also prints the mismatch sigma term by term at
300 nA and for both window margins at codes 0 and 3. `make surface` writes the model's
full error surface over 0 to 90 degrees and 10 nA to 1.4 uA at the three corners to
`doc/error_surface.txt`.

![Error against amplitude at the three corners, transistors and model](doc/error_amplitude.png)

The crossings of the specification's ranges (slow and cold at high supply, fast and hot
at low supply, slow and hot, and the passives against the transistors) are run outside
CI by `make crossings`, and their figures are in `doc/crossings.rst`.

## Using it

`signoff` is a tool this project needs. It runs the benches at every corner and holds
each figure to the specification, and its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. On this revision both configurations end in SIGNOFF PASS, and the
pending list holds the project's own unmet items: the architecture's margin targets
named above, the Iout peak during a fast supply ramp (a design review finding), the
headroom figure at three crossings, and the specification's statement that the loop
devices stay in weak inversion up to 1.4 uA (they reach IC 0.4 to 0.9 there, see the
datasheet).

On a fresh machine with the kit, ngspice, Icarus Verilog, OpenROAD with its flow
scripts, Yosys, KLayout, Magic, netgen and `signoff` installed, two commands do all the
set-up:

| command | what it does |
|---|---|
| `make demo` | builds the sequencer and the core's layout, runs the whole circuit at the typical corner with the inputs turning from 0 to 90 degrees at 300 nA, and prints Iout against angle |
| `make test` | runs the project's own tests (the model's relations, the step measurement, the rule script and the core replica) |

`make signoff` runs the whole sign-off, `make layout` draws the core into
`build/layout/tlcore.gds`, `make rules` measures LU.b and the wide-line spacing on it,
`make early` prints the Early voltages of `doc/early_voltages.rst`, `make surface` writes
the model's error surface, `make plots` draws the datasheet's plots, `make dynamic` draws
the dynamic error of turning inputs against turning rate (12 minutes on the 8-core machine), `make
crossings` runs the crossings of `doc/crossings.rst`, and `make lock` copies the locked
limits. CI
(`.ci/run`) installs what it uses, builds the sequencer and the layout, runs the rule
script, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending`
and runs `make test`. On this revision one run on a clean clone with an empty HOME took
5 min 7 s in all, 297 s of it up to the end of the sign-off, on the 8-core machine of
the session that made it. Both configurations ended in SIGNOFF PASS, and its figures
equal those in the table above to the digits shown.

## Pins

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IN1, IN2 | current sink | channel currents, 0 to 1.4 uA, pin at VDD minus one PMOS VSG (0.58 V below VDD at 1.4 uA on the slow, cold corner) |
| IOUT | current source | magnitude to the chip, compliance 0 to VDD - 0.35 V at 1.4 uA |
| IOUT_PAD | current source | copy of IOUT for the analog pad |
| EN1, EN2 | digital in | steer the test current into IN1 and IN2 |
| D0, D1, SEL_HI, CMP_EN | digital in | test code, reference select and comparator enable, from the sequencer |
| CMP | digital out | 1 when ICMP exceeds IREF |

## Files

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `ditvecmag.sp` |
| `rtl/test_sequencer.sv` | the test sequencer, run in ngspice through d_cosim and Icarus |
| `benches/` | ngspice decks, `measure.py` for the step benches, `core_replica.sp`, typed out by `scripts/core_replica.py`, and under `logic/` the sequencer's Icarus testbench, reset test and flow script |
| `model/` | the Python model of the error curve and its block-simulation decks, run as the command bench `model` |
| `flow/test_sequencer/` | the sequencer's design files for the kit's stock OpenROAD flow |
| `scripts/layout/` | the core's layout script, the picture script and the LU.b and wide-line rule script |
| `scripts/plot_datasheet.py` | the datasheet's plots and the error surface file, from the runs of `make plots` and `make surface` |
| `signoff/` | the configurations of the whole IP and of the drawn core, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `tests/` | tests of the model and the scripts, their layout cases under `tests/cases/`, and the planted faults under `tests/faults/` (a loop wiring slip, the pin copy at a quarter of its length, and a sequencer that stalls after code 1) |
| `doc/` | the datasheet, design review findings, design notes, the Early-voltage table, the model's error surface, the crossings and the plots (including the dynamic-error curve from `make dynamic`) |
