ditvecmag datasheet
===================

ditvecmag is a current-mode vector-magnitude IP for IHP SG13G2. It takes the cosine and
sine currents of a magnetic angle encoder, I1 = A cos θ and I2 = A sin θ, and sources
Iout = sqrt(I1² + I2²) = A to the chip and to an analog pad. The core is a weak-inversion
translinear vector-length circuit of ten sg13_lv_pmos devices in their own n-wells
(Charge-Based MOS Transistor Modeling, section 8.4.3, eqs. 8.40 and 8.41), with two loops
that share M0. A test DAC, a window comparator and a small SystemVerilog sequencer check
the whole path at four codes without an analog tester.

::

   IN1 ─[inmirror]─ Q1 ┐                   ┌─[outmirror]─ IOUT      (sourced, to the chip)
                       ├─[tlcore]─ O1..O3 ─┼─[outmirror]─ IOUT_PAD  (sourced, to the pad)
   IN2 ─[inmirror]─ Q2 ┘    DC ─ cascode   └─[outmirror]─ ICMP ──┐
     ▲    ▲                     to VSS                            [comparator]── CMP ──► sequencer
     └─┬──┘ test currents (EN1, EN2)   IREF (sunk, 1.35 or 1.48 × Itest) ┘             │
     [testdac] ◄── D0, D1, SEL_HI ◄──────────────────────────────────────────────────┘
     [bias] ── VBN, VBP, VBCP, VBCD, VBCI

Each channel is copied at its pin by a long-channel PMOS mirror with a cascoded output
and returned into Qi by a thick-oxide NMOS mirror. Iout comes from three PMOS copies of
M0, each behind a PMOS cascode. The bias is a weak-inversion beta multiplier with a kit
rppd resistor. Every NMOS that carries signal or test current, or must stay off in normal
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
       about 0.52 V below it at 1.4 uA on the slow, cold corner, so the encoder's current
       sink must work with its output at that level.
   * - IOUT
     - current source
     - magnitude to the chip, compliance 0 to VDD - 0.35 V at 1.4 uA. The benches load it
       with an sg13_lv_nmos diode (4u/2u) and 0.5 pF.
   * - IOUT_PAD
     - current source
     - copy of IOUT for sg13g2_IOPadAnalog (IOVDD 3.0 to 3.6 V), 10 pF and a tester at
       0.5 V through 1 kOhm in the benches
   * - EN1, EN2
     - digital in
     - both high: test mode, the DAC steers the test current into IN1 and IN2
   * - D0, D1, SEL_HI, CMP_EN
     - digital in
     - test code, reference select and comparator enable, from the sequencer
   * - CMP
     - digital out
     - 1 when ICMP exceeds IREF

The sequencer (``rtl/test_sequencer.sv``) has the ports CLK, RST_N, EN1, EN2, CMP, D[1:0],
SEL_HI, CMP_EN, PASS and DONE, and is placed in the chip's digital area.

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
     - 6.9 uA at 1 uA of amplitude, typical
     - input currents excluded

Performance
-----------

Every figure below comes from one run of ``signoff run signoff/ditvecmag.toml`` on this
revision, which ended in SIGNOFF PASS (3 min 51 s on an 8-core machine). The CI run on a
clean clone, recorded in the README, gave the same figures to the digits shown. Analog figures come from the whole circuit in ngspice with
the drawn core extracted (capacitance only, from Magic) and the other blocks as
schematics with estimated wire loads; the table marks them "extracted core". Model
figures come from the Python model, and logic figures from Icarus and the kit's stock
OpenROAD flow. Corners are tt, 27 C, 1.2 V; ss, -20 C, 1.08 V; ff, 85 C, 1.32 V. Rows
marked "own" are the project's rows, not the specification's.

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 25

   * - row
     - limit
     - tt
     - ss
     - ff
     - source
   * - magnitude error, 100 nA to 1 uA, 0 to 90 degrees (error_range)
     - at most 4 %
     - 1.93 %
     - 3.64 %
     - 1.98 %
     - extracted core
   * - magnitude error at 30 nA (error_30n)
     - at most 8 %
     - 0.85 %
     - 0.15 %
     - 5.98 %
     - extracted core
   * - magnitude error, 100 nA to 1 uA, stretch (error_range_stretch)
     - at most 1.5 %, tt
     - 1.93 %
     -
     -
     - extracted core, unmet, gates nothing
   * - magnitude error at 10 nA, stretch (error_10n_stretch)
     - at most 8 %, tt
     - 1.34 %
     -
     -
     - extracted core
   * - mismatch sigma, 45 degrees, 300 nA, 20 samples (mismatch_sigma)
     - at most 3 %
     - 0.89 %
     -
     -
     - extracted core; the model gives 0.83 %
   * - settling to 1 % after 1 uA to 100 nA (settling)
     - at most 20 us
     - 11.2 us
     - 9.5 us
     - 13.8 us
     - extracted core
   * - overshoot after the steps (stability)
     - at most 10 %
     - 0.00001 %
     - 0.00001 %
     - 0.00002 %
     - extracted core
   * - start-up after a 10 us supply ramp (startup, 0 us after a 1 ms ramp)
     - at most 50 us
     - 16.2 us
     - 24.3 us
     - 5.4 us
     - extracted core
   * - Iout change over 1.08 to 1.32 V (supply_rejection)
     - at most 2 %
     - 0.38 %
     - 0.52 %
     - 0.32 %
     - extracted core
   * - supply current at 1 uA (supply_current)
     - at most 20 uA, tt
     - 6.93 uA
     -
     -
     - extracted core
   * - least saturation margin at 1.4 uA (headroom)
     - at least 0 mV, ss
     -
     - 37.6 mV
     -
     - extracted core
   * - whole circuit, inputs turning at 300 nA (function_typical, function)
     - at most 4 %
     - 0.91 %
     - 1.63 %
     - 1.37 %
     - extracted core
   * - test-mode error, worst of four codes (test_mode_error)
     - at most 5 %
     - 1.76 %
     - 2.66 %
     - 1.90 %
     - extracted core, sequencer in d_cosim
   * - pass bit after four codes (test_mode_pass)
     - at least 1
     - 1
     - 1
     - 1
     - extracted core, sequencer in d_cosim
   * - model against transistors, 45 degrees, 30 nA to 1 uA (model_agreement)
     - at most 0.5 % of 1 uA, tt
     - 0.048 %
     - (0.023 %)
     - (0.112 %)
     - model against the extracted core; ss and ff from ``make surface``, not judged
   * - sequencer bench failures (logic_bench)
     - 0
     - 0
     -
     -
     - Icarus
   * - outputs unknown after reset (logic_reset)
     - 0
     - 0
     -
     -
     - Icarus
   * - routing violations (logic_routing)
     - 0
     - 0
     -
     -
     - stock OpenROAD flow
   * - worst slack, slow and fast corners, 5 % derate (logic_slack_slow, logic_slack_fast)
     - at least 0 ns
     - 0.355 ns slow, 0.118 ns fast
     -
     -
     - stock OpenROAD flow, 10 MHz clock
   * - own: Iout error at the end of start-up (startup_final_error)
     - at most 4 %
     - 0.30 %
     - 1.42 %
     - 0.81 %
     - extracted core
   * - own: bias current at the end of start-up (startup_bias)
     - at most 3 %
     - 0.00002 %
     - 0.0009 %
     - 0.0003 %
     - extracted core
   * - own: code 0 low margin, mean less 3 sigma, 20 samples (window_low_margin)
     - at least 0 %, tt
     - 2.33 %
     -
     -
     - extracted core
   * - own: code 0 high margin, mean less 3 sigma, 20 samples (window_high_margin)
     - at least 0 %, tt
     - 0.03 %
     -
     -
     - extracted core

The tightest figures are the error at 1 uA on the slow, cold corner (3.64 % against 4 %),
the high window margin at the typical corner (0.03 % above zero) and the error at 30 nA
on the fast, hot corner (5.98 % against 8 %). The architecture's own static budget of 2 %
is not reached on the slow, cold corner, and the 1.5 % stretch row is not reached at the
typical one. Both stand in ``signoff/pending`` with their reasons.

Curves
------

The plots come from ``make plots``, which runs the benches named under each picture with
``signoff sim`` and draws them with ``scripts/plot_datasheet.py``. The transistor points
have the extracted core, and the lines are the model.

.. image:: error_amplitude.png

Error against amplitude at 0 and 45 degrees on the three corners (magnitude and model
benches). Below 100 nA the error rises on the fast, hot corner, where the loop diodes at
21 nA have only 3.3 UT of VSD and their reverse current adds to the output. Above
300 nA it falls on every corner, as the loop enters moderate inversion and the copies of
M0 see less drain voltage than M0. The dashed lines mark the 4 % limit from 100 nA to
1 uA.

.. image:: rotation.png

Iout against angle at 300 nA at the typical corner, with the inputs turning from 0 to 90
degrees in 180 us (function bench). The bump of about 1 % near 12 degrees shows only
while the inputs move and is not in the static points. We have not traced it further.

.. image:: settling.png

Iout after steps between 1 uA and 100 nA at 45 degrees on the three corners (settling
bench). The slowest settling, 13.8 us to 1 %, is the fall to 100 nA on the fast, hot
corner, where the return line's gate capacitance sets the slowest pole.

.. image:: mismatch.png

Error at 300 nA and 45 degrees over the 20 fixed-seed mismatch samples at the typical
corner (mismatch bench), with the model's sigma drawn about the samples' mean.

.. image:: tlcore_layout.png

The drawn core, 122 x 61 um (7442 um2), from ``make layout-png``. MB1, MB2, M0 and the
three copies share one well in a common-centroid order, MC1 and MC2 share the N0 well,
and each row ends in a dummy. ``signoff run signoff/tlcore.toml`` passes the kit's DRC,
LVS against ``cells/tlcore.sp`` and extraction, and holds the core alone to 5 % (4.66 %,
extracted, worst at ff).

Model
-----

The model (``model/``) computes Iout from the translinear loop relation with the
circuit's own non-idealities. It runs as the command bench ``model`` at the corner that
the sign-off gives it and takes every parameter from block simulations at that corner:

* n and the specific current of the loop device from its own gm/ID, and VT0 from its
  diode curve (charge-based model, IC = q² + q);
* the drain levels of the output mirror (DC, O1) and of the input mirror (pin, cascode
  drain, return diode) from the blocks with the bias;
* the Early voltage of the pin copy, the return, MC and the copies of M0 at their real
  bias, as the secant between each device's own drain voltage and its diode's;
* the test DAC's leakage into the pins and the output's leakage at zero input;
* threshold and current-factor mismatch from the kit's mismatch model for the drawn
  sizes.

It solves the loop VSG(MB) + VSG(MA) = VSG(M0) + VSG(MC) (eq. 8.33) with the reverse
current of each device at its own VSD/UT, and gives the mismatch sigma from eq. 8.37 with
M0 in both loops. The same bench runs the transistors at 45 degrees and prints gap_pct,
the largest difference over 30 nA to 1 uA in percent of 1 uA.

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
     - 0.048 %
     - 0.023 %
     - 0.112 %
   * - sigma at 300 nA and 45 degrees
     - 0.83 %
     - 0.96 %
     - 0.70 %
   * - test DAC leakage into a pin, DAC off
     - 1.1 pA
     - 0.7 pA
     - 39 pA

The tt column is from the sign-off run above, and the ss and ff columns from the model
bench at those corners in ``make surface``, which also writes the model's whole error
surface over 0 to 90 degrees and 10 nA to 1.4 uA to ``error_surface.txt``.

Loop devices at the extremes
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Inversion coefficient IC and VSD/UT of the loop devices at 45 degrees, from the model at
each corner (``make surface`` runs). MB and MA carry A/√2, M0 and MO1 carry Iout and MC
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
     - 8.9
     - 13.5
     - 6.4
   * - ss, -20 C, 30 nA
     - 0.013
     - 14.3
     - 0.019
     - 14.7
     - 19.7
     - 16.7
   * - ss, -20 C, 1.4 uA
     - 0.62
     - 19.4
     - 0.86
     - 20.0
     - 9.7
     - 12.0

The diodes at 30 nA on the fast, hot corner sit at 3.3 UT, where exp(-VSD/UT) is 3.8 %,
so their reverse current raises the output there. At 1.4 uA on the slow, cold corner the loop
reaches IC 0.6 to 0.9, in moderate inversion. The specification asks for weak inversion
up to 1.4 uA, which would need a W/L that leaves the diodes near 1.5 UT at 21 nA on the
fast, hot corner. W/L = 10 trades the two ends so that every error row is met, and the
unmet weak-inversion statement stands in ``signoff/pending``.

Early voltages
^^^^^^^^^^^^^^

VA = ID/gds of every loop and mirror device at its own bias, 300 nA at 45 degrees, from
the early bench (``make early``, extracted core read through its replicas). That run was
made on the revision before this one, and the circuit has changed since only in its
comments. The full
table with each device's VDS is in ``early_voltages.rst``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - device
     - tt
     - ss
     - ff
   * - MB1, MA1 (loop diodes)
     - 38.3 V
     - 40.6 V
     - 19.0 V
   * - M0
     - 34.4 V
     - 35.6 V
     - 21.3 V
   * - MC1
     - 66.1 V
     - 38.4 V
     - 88.1 V
   * - MO1 (copy of M0)
     - 31.6 V
     - 27.7 V
     - 32.9 V
   * - pin diode XMPD, pin output XMPO
     - 40.1 V, 40.5 V
     - 40.7 V, 34.4 V
     - 32.6 V, 47.2 V
   * - return diode XMND, return output XMNO (hv)
     - 90.0 V, 100.1 V
     - 74.4 V, 57.3 V
     - 102.9 V, 145.7 V

Test mode
---------

With EN1 and EN2 high the DAC sinks Itest = Iu (1 + 2D) from both inputs, with Iu near
100 nA, so Iout should be sqrt(2) Itest, from 141 to 990 nA. IREF is 1.348 Itest with
SEL_HI low and 1.478 Itest with it high, counted in identical hv NMOS cells, and meets
ICMP on the comparator's one input node. The sequencer takes EN1, EN2 and CMP through
two-flop synchronisers. Once both enables are high it holds code 0 for eight clocks, then
for each code selects the low reference for five clocks and takes ok_lo = CMP, and the
high reference for four clocks and takes ok_hi = not CMP. After code 3 it raises DONE
with PASS, the AND of the eight results.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - event
     - timing at CLK = 100 kHz
   * - both enables high to CMP_EN high
     - three clocks
   * - whole sequence to DONE
     - 48 to 49 clocks when RST_N and both enables rise together (DONE at 505 us in the
       testmode bench, where they rise at 20 us)
   * - an enable falls
     - PASS and DONE fall within three clocks, so PASS must be read while both enables
       are high
   * - restart
     - an enable must stay low for at least two clocks
   * - RST_N
     - asserted asynchronously, released on the second clock edge after it rises

The sequencer is 145 cells and 2511 um2 after the stock flow (slow and fast corners,
5 % derate, 10 MHz clock), with no routing violation.
