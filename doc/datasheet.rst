ditvecmag datasheet
===================

ditvecmag is a current-mode vector-magnitude IP for IHP SG13G2. It takes the cosine and
sine currents of a magnetic angle encoder, I1 = A cos θ and I2 = A sin θ, and sources
Iout = sqrt(I1² + I2²) = A to the chip and to an analog pad. A third input, IN3, takes
the third axis of a three-axis sensor, Iout = sqrt(I1² + I2² + I3²); left open or tied to
VDD it leaves the two-input use unchanged. The core is a weak-inversion translinear
vector-length circuit of thirteen sg13_lv_pmos devices in their own n-wells (Charge-Based
MOS Transistor Modeling, section 8.4.3, eqs. 8.40 and 8.41), with three loops that share
M0. A test DAC, a window comparator and a small SystemVerilog sequencer check the whole
path at four codes, and with EN3 high on the pairs 1-2, 1-3 and 2-3, without an analog
tester.

::

   IN1 ─[inmirror]─ Q1 ┐                   ┌─[outmirror]─ IOUT      (sourced, to the chip)
   IN2 ─[inmirror]─ Q2 ┼─[tlcore]─ O1..O3 ─┼─[outmirror]─ IOUT_PAD  (sourced, to the pad)
   IN3 ─[inmirror]─ Q3 ┘    DC ─ cascode   └─[outmirror]─ ICMP ─┬─[comparator]── CMP ──► sequencer
     ▲    ▲    ▲                to VSS                          │                        │
     test groups: A into IN1 or IN3, B into IN2 or IN3          IREF (sunk, 1.35 or 1.48 × Itest)
     [testdac] ◄── EN1..EN3 (the sequencer's steers), D0, D1, SEL_HI ◄─────────────────────┘
     [bias] ── VBN, VBP, VBCP, VBCD, VBCI, VBCR, READY
   PD ──► bias, mirrors, DAC, comparator and sequencer (power-down)

Each channel is copied at its pin by a long-channel PMOS mirror cascoded on both sides
and returned into Qi by a thick-oxide NMOS mirror. Iout comes from three PMOS copies of
M0, each behind a PMOS cascode. Every diode that a copy follows (the pin diode, the
return diode and M0) drains through a cascode of its own, with the diode connection
taken above it, so that the diode's drain sits at its copy's level wherever the supply
allows and the diode is a plain one elsewhere. The return diode's cascode takes its gate
from VBCR, a replica of the loop node Q in the bias. The bias is a weak-inversion beta
multiplier with a kit rppd resistor. Every NMOS that carries signal or test current, or must stay off in normal
mode, is a thick-oxide sg13_hv_nmos, so nothing leaks into the inputs on the fast, hot
corner.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - pin
     - direction
     - range and use
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - IN1, IN2
     - current sink
     - channel currents, 0 to 1.4 uA each. The pin sits one PMOS VSG below VDD, up to
       0.58 V below it at 1.4 uA on the slow, cold corner, so the encoder's current sink
       must work with its output at that level.
   * - IOUT
     - current source
     - magnitude to the chip, compliance 0 to VDD - 0.35 V at 1.4 uA. The benches load it
       with an sg13_lv_nmos diode (4u/2u) and 0.5 pF.
   * - IOUT_PAD
     - current source
     - copy of IOUT for sg13g2_IOPadAnalog (IOVDD 3.0 to 3.6 V), 10 pF and a tester at
       0.5 V through 1 kOhm in the benches
   * - EN1, EN2, EN3
     - digital in
     - the DAC's channel enables, driven by the sequencer's steers. Exactly two high:
       test mode, with group A of the DAC's cells in IN1 (or IN3 for the pair 2-3) and
       group B in IN2 (or IN3 for the pair 1-3), and the reference on. Any other pattern
       steers nothing and leaves the reference off.
   * - D0, D1, SEL_HI, CMP_EN
     - digital in
     - test code, reference select and comparator enable, from the sequencer
   * - CMP
     - digital out
     - 1 when ICMP exceeds IREF
   * - PD
     - digital in
     - power-down, asserted high. It overrides test mode, and CMP is low while it is
       high.
   * - IN3
     - current sink
     - third channel, 0 to 1.4 uA, as IN1 and IN2. Unused, leave it open or tie it to
       VDD. Never tie it to VSS: the pin diode would then conduct with all of VDD across
       it and drive channel 3, and Iout, far above the input range.

The top's ports end ``... CMP PD IN3 EN3``, so a two-input netlist keeps its order up to
PD. The sequencer (``rtl/test_sequencer.sv``) has the ports CLK, RST_N, EN1, EN2, EN3, PD,
CMP, D[1:0], SEL_HI, CMP_EN, STEER[3:1], PASS and DONE, and is placed in the chip's
digital area on the chip's digital supply. The tester drives the sequencer's EN1 to EN3,
and STEER[1] to STEER[3] drive the macro's EN1 to EN3. PD goes to both.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - quantity
     - range
     - corner of the benches
   * - supply VDD
     - 1.08 to 1.32 V
     - 1.2 V (tt), 1.08 V (ss), 1.32 V (ff)
   * - temperature
     - -20 to 85 C
     - 27 C (tt), -20 C (ss), 85 C (ff)
   * - input amplitude
     - 10 nA to 1.4 uA, each channel 0 to 1.4 uA
     - specified from 100 nA to 1 uA, at 30 nA and at 10 nA
   * - pad supply IOVDD
     - 3.0 to 3.6 V
     - 3.3 V (tt), 3.0 V (ss), 3.6 V (ff)
   * - sequencer clock CLK
     - up to 100 kHz
     - 100 kHz in the testmode bench
   * - supply current
     - 8.34 uA at 1 uA of amplitude, typical
     - input currents excluded (final sign-off run). The comparator's copy of M0 conducts
       into its dump outside test mode, so it counts here.
   * - supply current in power-down
     - 4.65 nA typical, at most 131.6 nA (ff, 85 C)
     - with 1 uA in each channel, see Power-up and power-down
   * - PD falling to the first test
     - at least 0.5 ms
     - as after power-up, because PD parks the test DAC's gate line; a test started 50 us
       after PD falls failed on the slow, cold corner
   * - power-up to the first test
     - at least 0.5 ms
     - the test DAC's gate line (about 98 pF) is within 1 % of a cell's current 423 us
       after the start of a 10 us supply ramp on the slow, cold corner (333 us tt, 267 us
       ff, dac_powerup bench with the extracted core, run on this revision outside the
       sign-off, which has no row on it)

Performance
-----------

Every figure below comes from the final sign-off run of this revision, one run of
``signoff run signoff/ditvecmag.toml`` that ended in SIGNOFF PASS (its spec step took
1598 s and its faults 389 s on an 8-core machine). The table is written by ``scripts/readme_results.py`` from
that run's ``spec/values.csv`` and gives the worst value at each corner. Analog figures
come from the whole circuit in ngspice with the drawn core extracted (capacitance only,
from Magic) and the other blocks as schematics with estimated wire loads, which the
sign-off calls "met on the schematic", because it calls a netlist extracted only when
every block is. The model row compares the Python model with those transistors, and the
logic rows come from Icarus and the kit's stock OpenROAD flow (10 MHz clock, 5 % derate).
Corners are tt, 27 C, 1.2 V; ss, -20 C, 1.08 V; ff, 85 C, 1.32 V. Rows marked "own" are
the project's rows, not the specification's.

.. results table: generated by scripts/readme_results.py, do not edit

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - row
     - limit
     - tt
     - ss
     - ff
     - status
   * - magnitude error, 100 nA to 1 uA (error_range)
     - at most 4 %
     - 1.28 %
     - 1.99 %
     - 2.00 %
     - met
   * - magnitude error at 30 nA (error_30n)
     - at most 8 %
     - 0.82 %
     - 0.30 %
     - 6.47 %
     - met
   * - magnitude error, stretch (error_range_stretch)
     - at most 1.5 %, tt
     - 1.28 %
     -
     -
     - met, gates nothing
   * - magnitude error at 10 nA, stretch (error_10n_stretch)
     - at most 8 %, tt
     - 1.42 %
     -
     -
     - met, gates nothing
   * - mismatch sigma at 45 degrees, 300 nA, 20 samples (mismatch_sigma)
     - at most 3 %
     - 0.90 %
     -
     -
     - met
   * - settling to 1 % after 1 uA to 100 nA (settling)
     - at most 20 us
     - 12.1 us
     - 10.1 us
     - 15.3 us
     - met
   * - overshoot after the steps, 100 nA to 1.4 uA (stability)
     - at most 10 %
     - 0.00002 %
     - 0.00002 %
     - 0.001 %
     - met
   * - start-up after a 10 us or 1 ms supply ramp (startup)
     - at most 50 us
     - 23.2 us
     - 31.9 us
     - 10.1 us
     - met
   * - Iout change over 1.08 to 1.32 V (supply_rejection)
     - at most 2 %
     - 0.30 %
     - 0.15 %
     - 0.32 %
     - met
   * - supply current at 1 uA (supply_current)
     - at most 20 uA, tt
     - 8.34 uA
     -
     -
     - met
   * - least saturation margin at 1.4 uA (headroom)
     - at least 0 mV, ss
     -
     - 64.4 mV
     -
     - met
   * - whole circuit, turning inputs, typical (function_typical)
     - at most 4 %, tt
     - 1.03 %
     -
     -
     - met
   * - whole circuit, turning inputs (function)
     - at most 4 %
     - 1.03 %
     - 0.83 %
     - 1.34 %
     - met
   * - test-mode error, worst code (test_mode_error)
     - at most 5 %
     - 1.17 %
     - 1.36 %
     - 1.83 %
     - met
   * - pass bit (test_mode_pass)
     - at least 1
     - 1
     - 1
     - 1
     - met
   * - model against transistors, of 1 uA (model_agreement)
     - at most 0.5 %, tt
     - 0.066 %
     -
     -
     - met (model)
   * - sequencer testbench and reset test in Icarus (logic_bench, logic_reset)
     - 0 failures, 0 unknown output bits
     - 0, 0
     -
     -
     - met
   * - sequencer in the stock flow (logic_routing, logic_slack_slow, logic_slack_fast)
     - 0 violations, slack at least 0
     - 0, 0.321 ns slow, 0.106 ns fast
     -
     -
     - met
   * - own: final Iout error after start-up (startup_final_error)
     - at most 4 %
     - 0.28 %
     - 0.71 %
     - 0.73 %
     - met
   * - own: bias current after start-up (startup_bias)
     - at most 3 %
     - 0.00008 %
     - 0.0008 %
     - 0.00005 %
     - met
   * - own: window low margin, codes 0 and 3, mean less 3 sigma, 100 samples (window_low_margin)
     - at least 0 %
     - 1.59 %
     - 0.92 %
     - 2.54 %
     - met
   * - own: window high margin, codes 0 and 3, mean less 3 sigma, 100 samples (window_high_margin)
     - at least 0 %
     - 1.15 %
     - 0.87 %
     - 0.90 %
     - met
   * - own: Iout above its final value from VDD at 1.08 V, 10 us and 1 ms ramps, 0 and 45 degrees (startup_peak)
     - at most 4 %
     - 1.05 %
     - 1.72 %
     - 0.43 %
     - met
   * - own: supply current in power-down, typical (pd_current_typical)
     - at most 10 nA, tt
     - 4.65 nA
     -
     -
     - met
   * - own: supply current in power-down (pd_current)
     - at most 150 nA
     - 4.65 nA
     - 0.99 nA
     - 131.61 nA
     - met
   * - own: IOUT in power-down (pd_iout)
     - at most 1 nA
     - 0.078 nA
     - 0.258 nA
     - 0.008 nA
     - met
   * - own: wake from PD to within 1 % at 100 nA (pd_wake)
     - at most 50 us
     - 32.7 us
     - 34.7 us
     - 30.9 us
     - met
   * - own: Iout above its final value after two PD releases, 100 nA and 1 uA, 0 and 45 degrees (pd_wake_peak)
     - at most 4 %
     - 1.43 %
     - 2.53 %
     - 0.76 %
     - met
   * - own: three inputs: magnitude error over the octant, 100 nA to 1 uA (error3_range)
     - at most 4 %
     - 2.54 %
     - 3.29 %
     - 2.13 %
     - met
   * - own: three inputs: magnitude error over the octant at 30 nA (error3_30n)
     - at most 8 %
     - 0.84 %
     - 0.30 %
     - 7.28 %
     - met
   * - own: three inputs: mismatch sigma along (1, 1, 1), 300 nA, 20 samples (mismatch3_sigma)
     - at most 3 %, tt
     - 0.78 %
     -
     -
     - met
   * - own: three inputs: settling to 1 % after 1 uA to 100 nA along (1, 1, 1) (settling3)
     - at most 20 us
     - 14.0 us
     - 11.7 us
     - 17.2 us
     - met
   * - own: three inputs: least saturation margin at 1.4 uA (headroom3)
     - at least 0 mV, ss
     -
     - 64.4 mV
     -
     - met
   * - own: three inputs: test-mode error, worst code of three pairs (test_mode3_error)
     - at most 5 %
     - 1.17 %
     - 1.37 %
     - 1.83 %
     - met
   * - own: three inputs: pass bit (test_mode3_pass)
     - at least 1
     - 1
     - 1
     - 1
     - met
   * - own: three inputs: window low margin, pairs 1-3 and 2-3, codes 0 and 3, mean less 3 sigma, 100 samples (window3_low_margin)
     - at least 0 %
     - 1.61 %
     - 0.95 %
     - 2.57 %
     - met
   * - own: three inputs: window high margin, pairs 1-3 and 2-3, codes 0 and 3, mean less 3 sigma, 100 samples (window3_high_margin)
     - at least 0 %
     - 1.10 %
     - 0.81 %
     - 0.86 %
     - met
   * - own: three inputs: model against transistors along (1, 1, 1), of 1 uA (model3_agreement)
     - at most 0.5 %, tt
     - 0.095 %
     -
     -
     - met (model)
   * - own: view against the transistors, of 1 uA (view_agreement)
     - at most 0.5 %, tt
     - 0.010 %
     -
     -
     - met
   * - own: view's settling against the transistors' (view_settling)
     - at most 30 %, tt
     - 0.33 %
     -
     -
     - met

.. end of the results table

The design also holds targets of its own that are tighter than the rows. None of them is
reached on every corner, and each stands in ``signoff/pending`` with its attempts: static
error within 2 % from 100 nA to 1 uA (2.001 % on ff with IN3 open, 1.90 % before the
third channel), the window margins at 1 % at every corner and code (least 0.87 % for two
inputs and 0.81 % for the pairs with channel 3), the error at 45 degrees within 1 % over
the test-mode range on ss (-1.50 % at 707 nA, -1.94 % at 1 uA), 4 % at 30 nA on ff
(6.47 %, and 7.28 % over the octant) and settling within 10 us (15.29 us on ff, 17.21 us
along (1, 1, 1)). Above 1 uA the error grows on the
slow, cold corner as the loop goes further into moderate inversion. From 1 to 1.4 uA,
which no row judges, the largest error is 1.71 %, 2.52 % and 0.70 % at tt, ss and ff
(magnitude bench, err_1u4_pct).

Curves
------

The plots come from ``make plots`` on this revision, which runs the benches named under
each picture with ``signoff sim`` and draws them with ``scripts/plot_datasheet.py``, except
the dynamic error below. The transistor points
have the extracted core, and the lines are the model.

.. image:: error_amplitude.png

Error against amplitude at 0 and 45 degrees on the three corners (magnitude and model
benches). Below 100 nA the error rises on the fast, hot corner, where the loop diodes at
21 nA have only 3.3 UT of VSD and their reverse current adds to the output. Above
300 nA it falls on every corner, as the loop enters moderate inversion, MC's drain sits
lower than its gate and M0 and its copies see less drain voltage than the loop's diodes.
The points run to 1.4 uA, the top of the input range. The dashed lines mark the 4 % limit
from 100 nA to 1 uA.

.. image:: rotation.png

Iout against angle at 300 nA at the typical corner, with the inputs turning from 0 to 90
degrees in 180 us (function bench). The dip and the bump near 12 degrees show only while
the inputs move. When IN2 climbs from its idle 1 nA, channel 2's return line (about
3.7 pF of gate) lags the pin copy and Iout dips. Once it catches up, Q2 falls quickly from
its idle level and couples into N0 through MC2's gate capacitance, so M0 and its copies
run briefly high. The design notes trace it, with the mends we tried.

.. image:: dynamic_error.png

Peak dynamic error against turning rate at 100 nA, 300 nA and 1 uA on the three corners
(``make dynamic``, dynamic bench, run on the revision before the power-down circuits and
not run again since): Iout's error while turning less its static error at the
same angle. "From rest" starts on the 0 degree axis with channel 2 idle and turns to 90
degrees; "through an axis" turns from 45 to -45 degrees, so channel 2 falls to zero and
rises again, as an encoder turning steadily delivers it. At 83k rpm (the function bench's
rate) and 300 nA the peak is 0.95 % at tt, 1.16 % at ss and 0.76 % at ff from rest, and
0.13 to 0.59 % through an axis. At 1k rpm it stays below 0.09 % everywhere. The curve
assumes the channel network's 1 nA of idle current: with less, the return line starts
lower and the error from rest grows.

.. image:: settling.png

Iout after amplitude steps at 45 degrees from 1 uA to 100 nA, up to 1.4 uA, down to
100 nA and back to 1 uA, on the three corners (settling bench). The slowest settling,
15.29 us to 1 %, is the fall to 100 nA on the fast, hot corner, where the return line's
gate capacitance sets the slowest pole. The falls from 1.4 uA take 0.1 to 0.2 us longer
than those from 1 uA, the rises 2.0 to 3.1 us, and no step overshoots by more than
0.0012 % (final sign-off run).

.. image:: mismatch.png

Error at 300 nA and 45 degrees over the 20 fixed-seed mismatch samples at the typical
corner (mismatch bench), with the model's sigma drawn about the samples' mean.

.. image:: tlcore_layout.png

The drawn core, 168.94 x 65.56 um (11076 um2), from ``make layout-png``. MB1 to MB3, M0
and the three copies share one well in a common-centroid order, MC1 to MC3 share the N0
well as a common-centroid trio, the wells of P1 to P3 sit side by side, and each row ends
in a dummy. M0's drain leaves the core as DM0, beside N0, for its cascode in the output
mirror. ``signoff run signoff/tlcore.toml`` passes the kit's DRC, LVS against
``cells/tlcore.sp`` (13 devices, 10 ports) and extraction (669 fF of wiring), and holds
the core alone to 5 % with Q3 tied to VDD and M0 as a plain diode: 0.96 and 1.71 % at tt
and ss, and 5.20 % at ff, which misses the row by 0.20 % and stands in
``signoff/pending`` (extracted, the sign-off of this revision ends in SIGNOFF OPEN for
it). MC3 adds the junction of its drain and its gate's tunnelling to N0's load, 0.54 % at
30 nA on that corner, and the design notes record three attempts at it. In the whole
circuit the two-input error at 30 nA on ff is the error_30n row of the table above.

Power-up and power-down
-----------------------

PD high parks the macro. The bias stops, every PMOS gate line goes to VDD and every NMOS
gate line to VSS through thick-oxide switches, the comparator is disabled with CMP low,
the DAC's lines are parked and IOUT, IOUT_PAD and ICMP are cut from the copies of M0. The
input pins stay one PMOS VSG below VDD with the channel current in the pin diode alone,
so the encoder's sink keeps its compliance. PD overrides test mode, and the sequencer ends
a run that PD reaches with PASS low and DONE set.

At power-up and at every release of PD the three copies of M0 conduct into thick-oxide
dumps until READY. READY rises a delay after the later of the start-up detector's fall and
PD's release: a quarter of the bias unit charges an 18 x 18 um MIM capacitor, and READY
switches when the capacitor comes within a PMOS threshold of VDD. PD or the detector
discharge it at once, so a short PD restarts the delay. The outputs then pass small
transmission gates, and the copies' drains and cascode gate never move, so no stored
charge reaches IOUT. While the detector is high at power-up, a current-limited
thick-oxide PMOS lifts each return line, so every channel comes down to its current
through its own diode before READY. In power-down the return lines are parked at VSS, so
at wake every channel approaches its current from below. Iout rises once to its final
value, as the plot shows.

.. image:: power.png

Iout after a 10 us supply ramp at 300 nA (left) and through the powerdown bench's three
PD pulses at 100 nA, the last one with the inputs falling to 30 nA (right), at 45 degrees
(solid) and 0 degrees (dashed) on the three corners, from the final sign-off run
(startup and powerdown benches, extracted core).

The table gives the figures of the final sign-off run. The supply current and IOUT in
power-down are taken with 1 uA in each channel, and the pin currents are excluded. The
peaks are Iout's largest value above its final value.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure
     - tt
     - ss
     - ff
   * - supply current in power-down
     - 4.65 nA
     - 0.99 nA
     - 131.6 nA
   * - IOUT in power-down
     - 0.078 nA
     - 0.258 nA
     - 0.008 nA
   * - PD falling to Iout within 1 %, 100 nA, 45 degrees
     - 32.74 us
     - 34.69 us
     - 30.86 us
   * - the same after a PD of 20 us
     - 32.64 us
     - 34.68 us
     - 29.97 us
   * - the same at 30 nA (printed, no row)
     - 98.14 us
     - 40.08 us
     - 86.54 us
   * - largest peak after the PD releases, 100 nA and 1 uA, 0 and 45 degrees
     - 1.43 %
     - 2.53 %
     - 0.76 %
   * - largest peak at the 30 nA wake, 45 degrees (printed, no row)
     - 0.0001 %
     - 1.35 %
     - 0.004 %
   * - start-up after a 10 us supply ramp, 300 nA
     - 23.20 us
     - 31.91 us
     - 10.07 us
   * - largest peak from VDD at 1.08 V, 10 us and 1 ms ramps, 0 and 45 degrees, 300 nA
     - 1.05 %
     - 1.72 %
     - 0.43 %

With the third input mirror parked as well, power-down on ff draws 131.6 nA, 28 nA more
than the 103.5 nA of the revision before the third channel, against the row's 150 nA;
how it splits among the blocks has not been measured.

At 30 nA the wake takes 98.14 us at tt and 86.54 us at ff to come within 1 %, because
each return line charges from VSS with 21 nA, but Iout approaches from below. Two short
events show in the waveforms that no row judges. As PD rises, IOUT carries a spike of
about 70 nA for 40 to 80 ns (+75 % at 100 nA, +5 to +8 % at 1 uA), and as READY opens the
outputs IOUT sinks up to 10 nA for a moment. Their signs fit the charge of the output
gates' switching edges, whose PMOS is wider than their NMOS, but we have not traced them
further. They stand in ``signoff/pending``. Outside the sign-off we ran the powerdown bench at the crossings on revision b112745, before the third channel, at
100 nA and 45 degrees: the wake takes 35.79 us on ss, -20 C, 1.32 V and 29.31 us on
ff, 85 C, 1.08 V, and power-down draws 1.10 nA and 85.8 nA there. The start-up
bench at 30 nA and 45 degrees peaks 3.75 % (ff, 85 C, 1.32 V) and 3.10 % (ff, 85 C,
1.08 V) above its final value, the largest of both ramps.

A test must start at least 0.5 ms after PD falls, as after power-up, because PD parks the
test DAC's gate line (about 98 pF) at VSS, from where it recharges; a test started 50 us
after PD falls failed on the slow, cold corner (one run of the whole circuit with the
extracted core, outside the sign-off, which has no row on it).

The sequencer sits on the chip's digital supply, so its leakage is not in these figures.
The flow bench takes it from the stock flow's power report: 169.49 nA at the slow
corner (1.08 V, 125 C), 69.66 nA at the fast corner (1.32 V, -40 C) and
34.12 nA at the typical one (1.2 V), for 196 cells (final sign-off run).

Views
-----

A behavioural view of the top, ``views/ditvecmag.va``, runs in place of the transistors
at chip level. ``make view`` compiles it with OpenVAF into ``build/views/ditvecmag.osdi``,
and ``views/ditvecmag.sp`` wraps it in a subcircuit with the top's name and pins, so a
chip deck loads the OSDI file (``pre_osdi`` in .control or ``osdi`` in .spiceinit) and
includes that file instead of ``cells/ditvecmag.sp``. The view gives each input pin as a
PMOS diode below VDD with its capacitance, IN3 included, Iout = sqrt(I1² + I2² + I3²)
with the two-input static error curve of the transistors at tt (not fitted along
(1, 1, 1)), a lag whose time constant scales with 1/Iout as the
signal path's does, the output compliance to VDD - 0.35 V, the supply current, and PD
and the power-up delay as continuous-time lags. It does not model the self-test: EN1
to EN3, D0, D1, SEL_HI and CMP_EN are accepted and ignored, and CMP stays low. Its constants
were fitted to the transistors at tt (``make view-fit``, ``views/fit.txt``) and the ready
delay to the powerdown bench's wake on revision b112745, before the third channel; the view
bench of this revision's sign-off holds them to the transistors.

The view bench runs the view and the transistors side by side at tt. In the final
sign-off run the largest static difference at 45 degrees from 30 nA to 1 uA is
0.0102 % of 1 uA (view_agreement, at most 0.5 %), and after the 1 uA to 100 nA step
the transistors settle in 12.05 us and the view in 12.01 us (view_settling,
0.33 % apart, at most 30 %). Other corners are not fitted.

An xschem symbol, ``views/ditvecmag.sym``, places the macro in a schematic with every pin
and its direction and the subcircuit's name. The project's tests netlist a small
schematic that instantiates it (``tests/cases/ditvecmag_symbol.sch``) and check that the
pin order equals the .subckt line of ``cells/ditvecmag.sp``.

Model
-----

The model (``model/``) computes Iout from the translinear loop relation with the
circuit's own non-idealities. It runs as the command bench ``model`` at the corner that
the sign-off gives it and takes every parameter from block simulations at that corner:

* n and the specific current of the loop device from its own gm/ID, and VT0 from its
  diode curve (charge-based model, IC = q² + q);
* the drain levels of the output mirror (DC, O1, M0's drain DM0 under its cascode) and of
  the input mirror (pin, the copy's and the diode's drains, return diode and its drain)
  from the blocks with the bias;
* the Early voltage of the pin copy, the return, MC, M0 and its copies at their real
  bias, as the secant between each device's own drain voltage and its diode's;
* the test DAC's cell counts and one cell's gm/ID in test mode at codes 0 and 3;
* the test DAC's leakage into the pins and the output's leakage at zero input;
* threshold and current-factor mismatch from the kit's mismatch model for the drawn
  sizes.

It solves the loop VSG(MB) + VSG(MA) = VSG(M0) + VSG(MC) (eq. 8.33) with the reverse
current of each device at its own VSD/UT, and gives the mismatch sigma from eq. 8.37 with
M0 in both loops, term by term, for Iout at 300 nA and for both window margins at codes 0
and 3 (the test window's budget below). The same bench runs the transistors at 45
degrees and prints gap_pct, the largest difference over 30 nA to 1 uA in percent of
1 uA.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - model figure
     - tt
     - ss
     - ff
   * - slope factor n of the loop device
     - 1.203
     - 1.189
     - 1.232
   * - specific current of the loop device (45u/4.5u)
     - 2.01 uA
     - 1.60 uA
     - 2.73 uA
   * - VT0 of the loop device
     - 358 mV
     - 423 mV
     - 284 mV
   * - largest diode-curve error of the fit, 0.5 nA to 2 uA
     - 0.8 %
     - 0.5 %
     - 1.6 %
   * - gap to the transistors, 30 nA to 1 uA, of 1 uA
     - 0.066 %
     - 0.030 %
     - 0.157 %
   * - the same along (1, 1, 1), three inputs
     - 0.095 %
     - 0.062 %
     - 0.224 %
   * - sigma at 300 nA and 45 degrees
     - 0.80 %
     - 0.94 %
     - 0.68 %
   * - sigma at 300 nA along (1, 1, 1), three inputs
     - 0.72 %
     - 0.84 %
     - 0.61 %
   * - test DAC leakage into a pin, DAC off
     - 1.1 pA
     - 0.7 pA
     - 39 pA

The tt column is from the final sign-off run, and the ss and ff columns from the model
bench at those corners in ``make plots`` on this revision (its surface step), which also writes the model's
whole error surface over 0 to 90 degrees and 10 nA to 1.4 uA to ``error_surface.txt``.

Loop devices at the extremes
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Inversion coefficient IC and VSD/UT of the loop devices at 45 degrees, from the model at
each corner (``make plots`` runs). MB and MA carry A/√2, M0 and MO1 carry Iout and MC
half of it.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - corner, amplitude
     - MB, MA IC
     - MB, MA VSD/UT
     - M0 IC
     - M0 VSD/UT
     - MC VSD/UT
     - MO1 VSD/UT
   * - ff, 85 C, 30 nA
     - 0.0078
     - 3.3
     - 0.011
     - 3.7
     - 23.5
     - 11.2
   * - ff, 85 C, 1.4 uA
     - 0.36
     - 8.4
     - 0.51
     - 6.2
     - 13.5
     - 6.4
   * - ss, -20 C, 30 nA
     - 0.013
     - 14.3
     - 0.019
     - 14.5
     - 19.7
     - 16.7
   * - ss, -20 C, 1.4 uA
     - 0.62
     - 19.4
     - 0.85
     - 11.9
     - 9.7
     - 12.0

The diodes at 30 nA on the fast, hot corner sit at 3.3 UT, where exp(-VSD/UT) is 3.8 %,
so their reverse current raises the output there. M0 sits at its copies' VSD at 1.4 uA
and is a plain diode at 30 nA, where its cascode runs out of room. At 1.4 uA on the slow, cold corner the loop
reaches IC 0.6 to 0.9, in moderate inversion. The specification asks for weak inversion
up to 1.4 uA, which would need a W/L that leaves the diodes near 1.5 UT at 21 nA on the
fast, hot corner. W/L = 10 trades the two ends so that every error row is met, and the
unmet weak-inversion statement stands in ``signoff/pending``.

Early voltages
^^^^^^^^^^^^^^

VA = ID/gds of every loop and mirror device at its own bias, 300 nA at 45 degrees, from
the early bench (``make early`` on this revision, extracted core read through its
replicas). The full table with each device's VDS, the cascodes included, is in
``early_voltages.rst``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - device
     - tt
     - ss
     - ff
   * - MB1, MA1 (loop diodes)
     - 38.3 V
     - 40.5 V
     - 19.0 V
   * - M0 (under its cascode)
     - 30.1 V
     - 27.5 V
     - 18.9 V
   * - MC1
     - 66.1 V
     - 38.2 V
     - 88.3 V
   * - MO1 (copy of M0)
     - 31.5 V
     - 27.6 V
     - 33.0 V
   * - pin diode XMPD, pin output XMPO
     - 38.0 V, 39.2 V
     - 33.6 V, 33.7 V
     - 36.1 V, 45.6 V
   * - return diode XMND, return output XMNO (hv)
     - 89.6 V, 100.1 V
     - 51.4 V, 57.1 V
     - 102.9 V, 145.8 V

Test mode
---------

With two of the DAC's enables high the DAC sinks Itest = Iu (1 + 2D) from each of the
two channels, with Iu near 100 nA, so Iout should be sqrt(2) Itest, from 141 to 990 nA.
IREF is 1.348 Itest with SEL_HI low and 1.478 Itest with it high, counted in identical hv
NMOS cells, and meets ICMP on the comparator's one input node. The sequencer takes EN1 to
EN3, PD and CMP through two-flop synchronisers. Once the tester's EN1 and EN2 are both
high it latches EN1 to EN3 and steers the pair 1-2 (STEER[1] and STEER[2] high). For each
pair it holds code 0 for ten clocks, then for each code selects the low reference for
five clocks and takes ok_lo = CMP, and the high reference for four clocks and takes
ok_hi = not CMP. With EN3 latched high it goes on to the pairs 1-3 and 2-3 in turn, with
the same ten clocks on code 0 after each change of steers. After the last code of the
last pair it raises DONE with PASS, the AND of every result (8 with EN3 low, 24 with it
high).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - event
     - timing at CLK = 100 kHz
   * - EN1 and EN2 high to the first steers and CMP_EN high
     - three clocks
   * - whole sequence to DONE
     - 49 clocks with EN3 low and 141 with EN3 high from the enables' rise, 51 and 143
       when RST_N and the enables rise together (logic bench, run-length cases)
   * - EN3 or PD changes during a run
     - the run ends with DONE high and PASS low, and the steers fall
   * - EN1 or EN2 falls
     - the run, or a held result, is cleared: PASS and DONE fall within three clocks, so
       PASS must be read while both enables are high
   * - restart
     - an enable must stay low for at least two clocks
   * - RST_N
     - asserted asynchronously, released on the second clock edge after it rises

The sequencer is 196 cells and 3407.4 um2 after the stock flow (slow and fast corners,
5 % derate, 10 MHz clock), with no routing violation and 0.3207 ns and 0.1057 ns of slack
(final sign-off run, logic_flow). PD reaches it through a flop
that PD sets at once, so a PD shorter than a clock still ends a run with PASS low and DONE
set.

A test must start at least 0.5 ms after power-up or after PD falls, while the DAC's gate
line settles (see Operating conditions). At 100 kHz the ten clocks at code 0 give the
steered channels 100 us to come up from idle, against 18 to 27 us that a schematic deck
of the design review needed to settle within 1 % (finding D4). CLK is specified up to
100 kHz. The three-input run, with channel 3 starting from idle on the slow, cold
corner, still passed at 500 kHz and failed at 1 MHz (Three-input channel, below), so the
specified clock keeps a margin of five.

Window margins
^^^^^^^^^^^^^^

The margins are ICMP/IREF - 1 on the low reference and 1 - ICMP/IREF on the high one, in
test mode with the code held (window bench). Without mismatch and without the signal
path's own error they are +4.9 % and +4.3 %. The table gives mean less three sigma of 100
fixed-seed samples, with sigma in brackets, from the final sign-off run (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - code 0, low
     - code 0, high
     - code 3, low
     - code 3, high
   * - tt
     - 3.12 % (0.88 %)
     - 1.15 % (0.81 %)
     - 1.59 % (0.66 %)
     - 3.79 % (0.60 %)
   * - ss, -20 C, 1.08 V
     - 2.36 % (1.06 %)
     - 0.87 % (0.97 %)
     - 0.92 % (0.80 %)
     - 3.61 % (0.73 %)
   * - ff, 85 C, 1.32 V
     - 4.34 % (0.73 %)
     - 0.90 % (0.66 %)
     - 2.54 % (0.54 %)
     - 3.58 % (0.49 %)

Every entry is above the rows' 0 %, and three of the twelve fall short of the design's
own 1 % target. At code 0 the high margin's mean is 2.9 to 3.8 %, because the idle
channels' 1 GOhm networks add about 1 % to what the signal path sees and the path reads
slightly high at 70 to 142 nA a channel. At code 3 on ss the low margin's mean is 3.3 %.
Against the revision before the third channel, ICMP/IREF sits about 0.2 % lower in the
mean (low margins down, high margins up by that much), which we have not traced, and
each fixed seed now draws a different sample, because the netlist holds more devices;
sigma moved by up to 9 %, within what 100 samples resolve (about ±7 % at one sigma).
The rows rest on 100 samples of one draw.

Sigma budget
^^^^^^^^^^^^

The sigma of both margins splits into the groups below at ss, -20 C, 1.08 V, where it is
largest. The transistor column comes from scratch runs of the window bench with the
mismatch of one group switched on at a time (20 samples each), made while the DAC cells
were designed, when the pin pair was still at W/L 2; the one-instance groups read 10 to
15 % low in 20 samples. The model column is the model bench on this revision, from the
kit's mismatch constants and each device's gm/ID at its current (window_budget lines).
Each entry is low margin / high margin, in %.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - group
     - code 0, transistors
     - code 0, model
     - code 3, transistors
     - code 3, model
   * - DAC units of both channels
     - 0.14 / 0.13
     - 0.16 / 0.15
     - 0.06 / 0.06
     - 0.06 / 0.06
   * - low reference units
     - 0.17 / 0.14
     - 0.20 / 0.16
     - 0.08 / 0.06
     - 0.07 / 0.06
   * - cells the high reference adds
     - 0 / 0.05
     - 0 / 0.05
     - 0 / 0.02
     - 0 / 0.02
   * - pin pairs
     - 0.53 / 0.48
     - 0.48 / 0.43
     - 0.32 / 0.30
     - 0.27 / 0.25
   * - returns
     - 0.76 / 0.69
     - 0.63 / 0.57
     - 0.63 / 0.57
     - 0.54 / 0.50
   * - core loops (MA, MB, MC)
     - 0.31 / 0.29
     - 0.37 / 0.34
     - 0.25 / 0.23
     - 0.31 / 0.29
   * - M0
     - 0.32 / 0.30
     - 0.30 / 0.27
     - 0.24 / 0.22
     - 0.24 / 0.22
   * - MO3 against M0
     - 0.66 / 0.60
     - 0.59 / 0.54
     - 0.51 / 0.47
     - 0.47 / 0.43
   * - all together
     - 1.26 / 1.15
     - 1.12 / 1.02
     - 0.87 / 0.80
     - 0.87 / 0.79

Every other group (DAC switches, gate and cascode lines, logic, the bias, the pin
cascodes, MO1, MO2 and the comparator) reads below 0.05 %. With the pin pair at W/L 1
the final sign-off run gives 1.06 / 0.97 % at code 0 and 0.80 / 0.73 % at code 3 from 100
samples. The returns
and MO3 against M0 are the largest terms. Their area would cost settling (the return line
sets it) or the 30 nA error on the fast, hot corner (a wider M0), so the design notes
record what each attempt bought.

Three-input channel
-------------------

IN3 feeds a third input mirror and a third loop (MB3, MA3, MC3) on the same M0, so that
Iout = sqrt(I1² + I2² + I3²). EN3 steers the test DAC's groups into IN3: group A goes
into IN1 or IN3 and group B into IN2 or IN3, IN3 takes a group only for exactly the pairs
1-3 and 2-3, and the reference is on only when exactly two channels are steered. PD parks
the third channel as the other two, and its return line is precharged with the others at
power-up and at every release of PD. Unused, IN3 is left open or tied to VDD (never to
VSS), and EN3 is held low; the two-input rows above are signed off with IN3 open.

IN3 tied to VDD
^^^^^^^^^^^^^^^

Every two-input row is signed off with IN3 open. ``make in3-tied`` runs the same benches
with IN3 tied to VDD through 1 Ohm instead, at every corner and with the rows' samples
(magnitude, settling, startup, powerdown, mismatch, supply_current, supply_rejection,
headroom, function, testmode and window, on this revision outside the sign-off, with the
extracted core). Every
row they judge is met. The closest figures, with IN3 open in brackets: error_30n 6.45 %
(6.47 %) and error_range 2.00 % (2.00 %) on ff, settling 15.27 us (15.29 us) on ff,
startup_peak 1.85 % (1.72 %) on ss, pd_current 131.1 nA (131.6 nA) on ff, pd_wake_peak
2.50 % (2.53 %) on ss, and the window margins 0.92 % low and 0.87 % high (0.92 % and
0.87 %) on ss. The model, view and logic rows were not run this way.

Rows
^^^^

Own rows of the three-input channel in the final sign-off run (worst value at each
corner, whole circuit with the extracted core). The octant runs θ from channel 1 to
channel 2 and φ from that plane towards channel 3, both from 0 to 90 degrees in 15 degree
steps, 43 directions in all.

.. list-table::
   :header-rows: 1
   :widths: 40 18 14 14 14

   * - row
     - limit
     - tt
     - ss
     - ff
   * - error over the octant, 100 nA to 1 uA (error3_range)
     - at most 4 %
     - 2.54 %
     - 3.29 %
     - 2.13 %
   * - error over the octant at 30 nA (error3_30n)
     - at most 8 %
     - 0.84 %
     - 0.30 %
     - 7.28 %
   * - sigma along (1, 1, 1) at 300 nA, 20 samples (mismatch3_sigma)
     - at most 3 %, tt
     - 0.78 %
     -
     -
   * - settling to 1 % after 1 uA to 100 nA along (1, 1, 1) (settling3)
     - at most 20 us
     - 14.0 us
     - 11.7 us
     - 17.2 us
   * - least saturation margin, 1.4 uA along each axis and (1, 1, 1) (headroom3)
     - at least 0 mV, ss
     -
     - 64.4 mV
     -
   * - test-mode error, worst of 12 checks (test_mode3_error)
     - at most 5 %
     - 1.17 %
     - 1.37 %
     - 1.83 %
   * - pass bit with EN3 high (test_mode3_pass)
     - at least 1
     - 1
     - 1
     - 1
   * - window low margin, pairs 1-3 and 2-3, codes 0 and 3 (window3_low_margin)
     - at least 0 %
     - 1.61 %
     - 0.95 %
     - 2.57 %
   * - window high margin, pairs 1-3 and 2-3, codes 0 and 3 (window3_high_margin)
     - at least 0 %
     - 1.10 %
     - 0.81 %
     - 0.86 %
   * - model against transistors along (1, 1, 1), of 1 uA (model3_agreement)
     - at most 0.5 %, tt
     - 0.095 %
     -
     -

Every row is met. The two thin ones that the plan foresaw read 7.28 % at 30 nA on ff
against 8 % and 17.21 us of settling on ff against 20 us, and the two-input rows, with
IN3 open, stay met (table above).

.. image:: octant_error.png

The error over the octant at each corner, worst from 100 nA to 1 uA (top) and at 30 nA
(bottom, signed), from the magnitude3 bench of the final sign-off run (``make
octant-plot``). At 30 nA on the fast, hot corner the error is largest near (1, 1, 1)
(θ = 45, φ = 30 to 45 degrees) and least on the axes. From
100 nA to 1 uA it is largest on the slow, cold corner in the same directions.

Window margins of the pairs with channel 3, mean less three sigma of 100 fixed-seed
samples with sigma in brackets (window3 bench, final sign-off run). The pair 1-2 is the
two-input window above.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - corner, pair
     - code 0, low
     - code 0, high
     - code 3, low
     - code 3, high
   * - tt, 1-3
     - 3.15 % (0.89 %)
     - 1.10 % (0.81 %)
     - 1.61 % (0.66 %)
     - 3.76 % (0.60 %)
   * - tt, 2-3
     - 3.26 % (0.85 %)
     - 1.22 % (0.77 %)
     - 1.71 % (0.62 %)
     - 3.86 % (0.57 %)
   * - ss, -20 C, 1.08 V, 1-3
     - 2.39 % (1.07 %)
     - 0.81 % (0.97 %)
     - 0.95 % (0.80 %)
     - 3.58 % (0.73 %)
   * - ss, -20 C, 1.08 V, 2-3
     - 2.52 % (1.02 %)
     - 0.95 % (0.93 %)
     - 1.07 % (0.76 %)
     - 3.71 % (0.69 %)
   * - ff, 85 C, 1.32 V, 1-3
     - 4.36 % (0.73 %)
     - 0.86 % (0.66 %)
     - 2.57 % (0.53 %)
     - 3.57 % (0.49 %)
   * - ff, 85 C, 1.32 V, 2-3
     - 4.46 % (0.70 %)
     - 0.95 % (0.64 %)
     - 2.63 % (0.51 %)
     - 3.64 % (0.46 %)

Every entry is above the rows' 0 %. Each margin's sigma is within 0.05 % of the pair
1-2's at the same corner and code (two-input window above), and each mean within 0.06 %.
The least, 0.81 % (ss, code 0, high, pair 1-3), is 0.06 % below the two-input window's
least. Five of the 24 entries fall short of the design's own 1 % target
(``signoff/pending``).

Test run
^^^^^^^^

With EN3 high the run takes 141 clocks from the enables' rise to DONE (143 when RST_N
rises with them), against 49 with EN3 low: three pairs of ten clocks on code 0 and four
codes of nine clocks. The testmode3 bench runs the sequencer in d_cosim from reset with
all three enables high and reads Iout against sqrt(2) times the test current of a second
DAC on the same gate line at each of the twelve checks.

The tester's clock was stepped on the slow, cold corner with channel 3 starting from idle
(testmode3 bench, extracted core, one run per period on this revision outside the
sign-off, with a largest step of 50 ns):

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - CLK
     - worst test-mode error
     - PASS
     - note
   * - 100 kHz
     - 1.37 %
     - 1
     - the specified clock
   * - 200 kHz
     - 1.37 %
     - 1
     -
   * - 333 kHz
     - 1.87 %
     - 1
     -
   * - 500 kHz
     - 2.31 %
     - 1
     - first check of the pair 1-2 worst
   * - 1 MHz
     - 5.47 %
     - 0
     - code 2 of every pair 5.2 to 5.5 % off after five clocks, and -2.98 % at the first
       check of the pair 1-3, with channel 3 from idle
   * - 1.43 MHz and 2 MHz
     - 98.6 and 99.0 %
     - 0
     - the channels do not reach their currents in the low reference's five clocks

The limit on that corner lies between 500 kHz and 1 MHz, set by the code steps more than
by channel 3's start from idle. CLK is specified up to 100 kHz (Operating conditions).

Model
^^^^^

The model takes any number of inputs with the same parameters from the block
simulations. Along (1, 1, 1) it follows the transistors within 0.095 % of 1 uA from
30 nA to 1 uA at tt (model3_agreement), and it gives the three-input sigma at 300 nA as
0.724 % at tt (the mismatch3 bench reads 0.78 % from 20 samples), term by term:
pin pairs 0.264 %, returns 0.399 %, core loops 0.233 %, M0 0.220 % and the output copy 0.440 % (model bench, final sign-off run).

Gate area
^^^^^^^^^

Gate area, W times L summed over every transistor of each block as drawn in its netlist
(``python3 scripts/gate_area.py`` on this revision):

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - block
     - instances
     - gate area
   * - bias
     - 1
     - 1606 um2, with a rppd resistor (0.5u x 20.2u, 39 bends) and an 18 x 18 um MIM
       capacitor beside it
   * - input mirror
     - 3
     - 3404 um2 each
   * - translinear core
     - 1
     - 2633 um2 (drawn: 11076 um2)
   * - output mirror
     - 1
     - 204 um2
   * - test DAC
     - 1
     - 40033 um2, nearly all in the 120 um long unit cells
   * - comparator
     - 1
     - 112 um2
   * - all analog blocks
     -
     - 54800 um2

The third channel adds one input mirror (3404 um2), three loop devices in the core
(608 um2) and a third switch to IN3 in each of the DAC's six group cells. The sequencer is
3407.4 um2 (196 cells) of standard cells after the stock flow (Test mode).
