Design review findings
======================

The plan was reviewed before design work by readers who saw only the specification and
the plan, and later by a second reading of the same two documents. The first table keeps
the findings of the first review (R1 to R10), the second those of the second reading (S1
to S3). Each row gives the failing case, its severity, what we did about it and the run
that covers it. A row whose covering run still misses its limit says so, and the miss is
listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - Loop diodes at 21 nA (30 nA at 45 degrees, ff, 85 C) sit at 1.3 to 1.8 UT with
       W/L = 80, so their reverse current adds 15 to 27 % at 30 nA.
     - blocker
     - The plan's W/L = 20 still left 2.6 UT in the kit's models, so the loop devices are
       W/L = 8 at 72 um2 (24u/3u, three fingers). The core alone then reads +1.7 % at
       30 nA on the fast, hot corner and stays within 1.5 % at the typical corner.
     - magnitude rows at every corner; headroom bench prints IC and VSD/UT of each loop
       device. The fast, hot magnitude rows still fail, for the reason in S2.
   * - R2
     - A plain NMOS return diode at 21 nA on the fast, hot corner has VDS of 65 to 82 mV
       while its output is saturated, so the channel gain is 9 to 16 % high.
     - blocker
     - The return diode is driven through a follower, so its drain sits one follower VGS
       above its gate. The output copies it through a matched cascode, so both bottom
       devices see the same drain.
     - magnitude rows at ff, 85 C (pending); function rows
   * - R3
     - Early effect of the three mirrors moves Iout by 2.5 to 6.7 % over the supply range.
     - blocker
     - Input PMOS mirrors with L = 5 um, cascode on DC with its gate two PMOS drops below
       VDD, and cascoded NMOS mirrors, because the kit's NMOS has an Early voltage near
       1 V in weak inversion. The measured VA of every device is in
       ``doc/early_voltages.rst``.
     - supply_rejection row (1.43 % at tt, 12.2 % at ss, -20 C, pending); early bench
   * - R4
     - A steered-off DAC sink at VGS = 0 leaks 1 to 13 nA into the pins at ff, 85 C.
     - blocker
     - The DAC gate line is grounded unless an enable is high, and every T-switch pulls
       its middle node to VDD, so the switch at the pin sees a negative VGS.
     - magnitude bench prints leak_na: under 1e-14 nA at all three corners in the run of
       ``signoff run`` recorded in the README
   * - R5
     - The headroom case put 1.4 uA into each input, and 0.35 V of IOUT compliance failed
       at 1 uA.
     - serious
     - Headroom is judged at 1.4 uA of amplitude at 0, 45 and 90 degrees, with the
       8u/2u PMOS diode as load on IOUT.
     - headroom row at ss, -20 C (pending, -265 mV)
   * - R6
     - A fixed cascode bias in the output mirror cannot serve 30 nA to 1.4 uA.
     - serious
     - The cascode gate line is the input's own top diode, so it follows the signal, and
       the bottom devices sit one follower VGS above their gate line at any current.
     - headroom row; magnitude rows at 30 nA
   * - R7
     - The sequencer sampled CMP without a synchroniser, and code 0 settles from zero.
     - serious
     - Two-flop synchroniser with waits counted after it, eight settling clocks at code
       0, idle with PASS low on one enable.
     - testmode rows from reset (PASS = 1 at tt); logic_bench and logic_reset rows
   * - R8
     - A headroom figure over every device cannot pass, because logic, off switches and
       the held comparator node sit at VDS = 0.
     - serious
     - The figure covers the core, the input mirrors and the output mirror, skips devices
       under 1 % of the amplitude, and the bench names what it leaves out.
     - headroom bench
   * - R9
     - The test window had no budget for systematic error.
     - serious
     - The references are counted from identical cells (23 in, 31 and 34 out, so 1.348
       and 1.478), ICMP is the same unit as IOUT, the comparator mirror is cascoded and
       its node carries at most 50 fF. The bench prints the error and both margins at
       each code.
     - testmode rows; at tt the least margins are +5.1 % (low) and +1.3 % (high)
   * - R10
     - Small errors in the plan's sums.
     - minor
     - No circuit change.
     - mismatch and settling rows

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - S1
     - The start-up row passes when the bias never starts, because Iout stuck at zero is
       its own final value.
     - serious
     - Fixed in the bench. It now also prints the final error of Iout against the input
       magnitude and the bias current against its running operating point, and two rows
       of the project's own hold them to 4 % and 3 %.
     - rows startup_final_error and startup_bias
   * - S2
     - The output mirror's input leaves saturation at 30 nA on the fast, hot corner,
       and a level shift would break the 0.4 V ceiling at ss, -20 C.
     - serious
     - Closed with R12: no NMOS mirror follows the core any more, because the output is
       taken from PMOS copies of M0. On the first cut the sg13_lv_nmos devices leaked
       tens to hundreds of nA at VGS = 0 on the fast, hot corner.
     - magnitude and function rows at ff, 85 C (met)
   * - S3
     - The test window has no mismatch budget, so good chips can read PASS = 0.
     - serious
     - Confirmed on the first cut (sigma near 3 %, mean less three sigma of -2.0 % and
       -7.2 %). Closed with R14 and R19: ICMP and IREF now meet on one node with no
       mirror, and the DAC is made of hv NMOS cells.
     - rows window_low_margin and window_high_margin (met)

Review of the first landing and of the revised plan
---------------------------------------------------

R11 to R16 were found on the first landing, and R17 to R21 in a reading of the revised
plan against the specification. The figures in the last column come from the sign-off
run recorded in the README, with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R11
     - A 10u/1u sg13_lv_nmos carries 164 nA at VGS = 0 on the fast, hot corner, so Iout
       read 280 nA at zero input and 210 % of error at 100 nA.
     - blocker
     - Every NMOS that carries signal or test current, or must stay off, is an
       sg13_hv_nmos: the returns, the DAC cells, cascodes and switches, and the
       comparator devices on its node.
     - magnitude rows at ff, 85 C with Iout at zero input printed (iout_zero_na, which
       includes the 1 GOhm source's own current); function and testmode rows at ff
   * - R12
     - The cascoded return and the NMOS output mirror did not fit at ss, -20 C, 1.08 V,
       and Iout compressed above 200 nA.
     - blocker
     - A single hv return device at Q (150u/10u) and the output taken from three PMOS
       copies of M0 through PMOS cascodes. MC drains through a PMOS cascode to VSS.
     - headroom row at ss, -20 C; magnitude rows at 500 nA and 1 uA on that corner;
       function row
   * - R13
     - The lv NMOS has an Early voltage near 1 V in weak inversion.
     - serious
     - Plain hv returns, whose Early voltage is 57 to 146 V at the real bias.
     - ``doc/early_voltages.rst`` (regenerated at three corners); supply_rejection row
   * - R14
     - The test window failed good chips: sigma near 3 % at code 0.
     - serious
     - ICMP and IREF meet on the comparator's one input node with no mirror. The DAC and
       reference are 0.5u/40u hv NMOS cells, 23 to a unit, and the reference counts 31
       and 34 cells per 23.
     - rows window_low_margin and window_high_margin
   * - R15
     - Operating points converged only through ngspice's transient fallback.
     - serious
     - Every bench that runs an operating point or a sweep sets ``optran 1 1 1 0 10u 0``,
       so a point that does not converge stops the run. A 1 TOhm shunt on every node
       (spice option rshunt) makes the supply sweep and the first points converge, and
       the start-up bench starts its ramp from 0 V with ``uic`` rather than from an
       operating point at zero supply.
     - every bench; the sign-off reports no transient fallback
   * - R16
     - A failed measure keeps its old value, so a stalled sequencer could pass.
     - serious
     - Each measure behind a figure starts from a value it cannot produce, so a measure
       that did not run prints a failing figure. The testmode bench checks the fourth
       rise and fall of SEL_HI and the rise of DONE before it reads the codes, and prints
       err_pct = 999 and pass = 0 otherwise (seen on a run cut short at 300 us while the
       bench was written).
     - testmode, function and supply_current benches; the planted fault that stalls the
       sequencer after code 1 fails the logic_bench row (19 failures). With the same
       patch, the testmode bench at tt gives no value, because its measures of the fourth
       SEL_HI rise and of DONE find nothing, so test_mode_error and test_mode_pass fail
       (``signoff sim`` on a patched copy)
   * - R17
     - A fixed VBCP cannot both equalise the copies with M0 and keep them saturated.
     - blocker
     - VBCP is one thick-oxide PMOS diode below VDD, 0.66 V at ss, -20 C and 0.42 V at
       ff, 85 C, so the copies stay saturated at 1.4 uA. The copies' error at 30 nA on
       the fast, hot corner is budgeted (+1.4 %).
     - magnitude rows at 1 uA and 30 nA on ff, 85 C; headroom row
   * - R18
     - Drain offsets add at ff, 85 C, 1.32 V.
     - blocker
     - PMOS cascode on DC, pin mirror output cascoded from its own VDD-referred line
       (VBCI), hv return at L = 10 um. The magnitude bench prints the offsets stage by
       stage at 45 degrees with their sum (core and copy together, because the
       extracted core's devices are renumbered).
     - magnitude rows at ff, 85 C; sum at 30 nA +5.9 % and at 100 nA +1.9 %
   * - R19
     - The window budget left out the signal path's own error.
     - serious
     - The testmode bench prints the signal path's error at each code beside both
       decision margins. Its worst is -2.8 % at code 3 on ss, -20 C, over the 1 % the
       plan allows, but the margins at that code stay above 2 %, because the high
       reference sits further from Iout than the low one.
     - rows window_low_margin, window_high_margin, test_mode_error and test_mode_pass
   * - R20
     - Switching a grounded DAC gate line onto VBN would collapse it at test entry.
     - serious
     - The DAC's gate line is its own hv diode of 46 cells, fed from a local PMOS line
       that VBN sets through one gate, and stays biased in every mode. Codes only steer
       current between the output and VDD. At entry on ss the line moved 22 mV and VBN
       less than 0.1 mV (testmode bench on the schematic while the DAC was designed).
       With the DAC off the pin leakage is 38 pA at ff, 85 C.
     - testmode rows at ss, -20 C from reset; magnitude bench prints leak_na
   * - R21
     - The settling rule of summed time constants cannot be met at the sizes the
       mismatch budget asks for.
     - serious
     - Settling is held by the bench. The return line, which sets the slowest pole, is
       kept at 150u/10u (200u/10u read 16.9 us on the fast, hot corner in a single
       settling run on the schematic).
     - settling row at every corner, 13.7 us at ff, 85 C against the 15 us target

Review of the port changes
--------------------------

The bias lines VBCI and VBCD, the input mirror's VBCI port, the comparator's single input
node and the sequencer's enable synchronisers were reviewed by one fresh reader, who saw
only the specification, the plan and a page that states these changes. The reader worked
the cases on small schematic decks of their own with the plan's sizes (24u/3u loop
devices) and an ideal 100 nA bias unit, so the figures in the failing-case column are
theirs and not the project's. The last column gives the project's figures, from the
runs named there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P1
     - Static error at ss, -20 C, 1.08 V and 1 uA with the plan's 24u/3u loop devices:
       -3.75 % at 0 degrees and -4.51 % at 45 degrees on the schematic, from the pin
       copy (-0.7 %), the hv return at Q = 0.215 V (-1.1 %), MC's drain on VBCD
       (-0.65 %), the output copy (-1.35 %) and the core's moderate inversion. The plan
       budgets drain offsets only at ff, 85 C.
     - blocker for the plan's sizes, serious for ours
     - The loop devices are 45u/4.5u (W/L 10, six fingers), which keeps Q and DC higher
       than the plan's sizes. The whole circuit with the extracted core then reads
       -3.55 % at 1 uA and 45 degrees on ss, -20 C (error_range 3.64 % against 4 %,
       README run). The model bench prints its curve beside the transistors' there, and
       they agree within 0.023 % of 1 uA (make surface run). The reader's fix (the pin
       diode behind its own copy of XMPC, M0 behind a copy of the output cascode) won
       about 1.2 % at that corner on the reader's deck and is the first step if the
       limit tightens. It was not taken in this revision, and the architecture's 2 %
       budget at ss stays unmet as recorded in the design notes and the pending list.
     - error_range at ss, -20 C (met, 3.64 %); crossing ss, -20 C, 1.32 V in
       doc/crossings.rst; model bench at ss (gap 0.023 %)
   * - P2
     - The comments gave VBCI 0.12 V below VBCP at ss, -20 C and 0.2 V below at ff,
       85 C. The reader found 0.095 and 0.128 V, the pin copy's drain 0.28 V against the
       diode's 0.50 V at ss, 1 uA, and the VBCD diodes needing 1.076 V, not more than
       1.08 V.
     - minor
     - Corrected in ``cells/bias.sp`` and ``cells/inmirror.sp`` from the whole circuit
       (model bench's 45 degree run, all three corners): VBCP less VBCI is 0.092 V at
       ss, -20 C and 0.133 V at ff, 85 C, VBCD rests at 64 mV at ss, and the pin copy's
       drain lies 0.30 to 0.44 V below VDD where the diode lies 0.16 to 0.48 V below it.
       The error this costs is counted in P1 and in the model's pin mirror term.
     - model bench, Early voltages and curve at each corner
   * - P3
     - With the enable synchronisers, PASS and DONE outlive a falling enable by two to
       three clocks, and an enable low pulse shorter than a clock can be missed.
     - minor
     - Kept, and stated in the datasheet: PASS and DONE fall within three clocks of
       either enable falling, PASS is read only while both enables are high, and a test
       restarts only after an enable has been low for at least two clocks. The abort
       wins over latching PASS on the same edge, and the synchroniser flops are reset
       asynchronously with RST_N through the reset synchroniser.
     - logic bench cases "three clocks after EN2 fell with DONE" and "EN2 fell in the
       last high check"; reset test with X inputs

Review of the built specification
---------------------------------

R22 to R29 come from a reading of the built specification and of the plan extended
beyond it (margins, three-input channel, power-down, views). The last column names the
run that covers each. Figures are from the sign-off run of the revision that answered
each finding, with the extracted core, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R22
     - The window rows judged only tt at code 0 (0.03 %), and mean less three sigma was
       negative at ss code 3 low (-0.70 %), ss code 0 high (-0.12 %) and ff code 0 high
       (-0.05 %).
     - serious
     - The window bench takes the code, and both rows run 20 samples at tt, ss and ff for
       codes 0 and 3. The signal path's drain levels were designed out and the DAC cells
       lengthened. The least margins are now 0.53 % (ss, code 0, high) and 0.96 % (ss,
       code 3, low). The 1 % target is not reached and stands in ``signoff/pending``.
     - window_low_margin and window_high_margin at every corner and code (met)
   * - R23
     - The three-input test cannot pass with EN1 to EN3 high, and the reference is enabled
       by EN1 and EN2 alone.
     - blocker
     - Closed with the three-input channel (review of the three-input channel, below). The
       sequencer drives the DAC's enables through its steer outputs, one pair at a time,
       and the DAC turns the reference on only when exactly two channels are steered.
     - test_mode3_error and test_mode3_pass at tt, ss and ff; the logic bench's
       three-input cases (final sign-off run)
   * - R24
     - A follower from the return diode's drain to its gate line rings at 1.4 uA a
       channel.
     - serious
     - No follower was added. The return diode drains through a cascode (XMNC on VBCR)
       with the diode connection taken above it, so the gate line stays the one slow node.
       The settling bench steps from 100 nA to 1.4 uA and back at 45 degrees.
     - stability row over all four steps of the settling bench, every corner (largest
       overshoot 1.7e-5 %)
   * - R25
     - The window target does not close with the static target and the DAC alone.
     - serious
     - The sigma is budgeted term by term, on transistors (scratch runs with mismatch
       switched per group) and in the model bench from the kit's constants. At ss, code 0,
       the model gives 1.12 % and 1.02 % for the low and high margins against 1.15 % and
       1.05 % from 20 samples. The static error at 45 degrees on ss reads -1.50 % at
       707 nA, so the 1 % target stays open with the window target.
     - model bench (window_budget lines), window rows, ``doc/design_notes.rst``
   * - R26
     - Releasing PD at 100 nA would take longer than the start-up limit.
     - serious
     - Closed with the power-down below (R30 to R32). The wake is timed by the ready
       delay, and the return lines restart from VSS, so every channel approaches its
       current from below.
     - pd_wake at every corner (30.86 to 34.69 us in the final sign-off run); the
       crossings ss, -20 C, 1.32 V and ff, 85 C, 1.08 V read 35.79 and 29.31 us (runs of
       the powerdown bench at 100 nA and 45 degrees on revision b112745, before the third
       channel, outside the sign-off)
   * - R27
     - In power-down the start-up would defeat the park.
     - serious
     - Closed. PD turns the detector's pull-up off and holds DET at VSS through a
       thick-oxide NMOS, and the injector's drain sits on PDN, so it holds no voltage in
       power-down. The bias restarts at every release of PD.
     - pd_current and pd_wake at every corner; the powerdown bench's return_pct (Iout
       back within 0.10 % of its running value after each wake, final sign-off run)
   * - R28
     - make demo printed iout_na in amperes.
     - minor
     - The function bench prints nanoamperes under iout_na.
     - make demo
   * - R29
     - A dip and a peak of about 1 % near 12 degrees with turning inputs were not traced,
       and the error from 1 to 1.4 uA was not stated.
     - minor
     - Traced in the design notes: the dip is channel 2's return line charging from its
       1 nA idle level, the peak is Q2 falling into N0 through MC2's gate capacitance. No
       cheap mend was found. The dynamic bench gives the peak dynamic error against turning
       rate at 100 nA, 300 nA and 1 uA, from rest and through an axis, and the magnitude
       bench prints err_1u4_pct.
     - make dynamic (``doc/dynamic_error.png``); magnitude bench at every corner

Review of the margin changes
----------------------------

The changes that closed R22 (M0 behind a cascode, the cascoded pin diode at W/L 1, the
return diode behind a cascode on the replica line VBCR, the 0.5u/120u DAC cells) were
reviewed by one fresh reader who saw only the specification, the plan and a page that
states these changes. The reader built small schematic decks of their own from the
page's sizes, with ideal PTAT units for the bias, so the figures in the failing-case
column are theirs. The last two columns give the project's response and figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D1
     - With the inputs present and VBCR, VBCI or VBCP arriving late at start-up, a
       cascoded diode opens and Iout runs to several uA (reader's deck with a forced lag
       of 15 to 20 us).
     - serious
     - On the project's bias the start-up bench showed Iout peaking at 1.32 uA (tt),
       1.16 uA (ss) and 0.83 uA (ff) against 0.30 uA after a 10 us ramp. Pulling VBCP and
       VBCI to VSS while the start-up detector is high left 33 % (tt), 119 % (ss) and
       172 % (ff). Closed by the ready gate of the power-up repair (R30 to R33): the
       outputs stay on their dumps until the channels have recovered.
     - startup_peak at every corner, 10 us and 1 ms ramps, 0 and 45 degrees (largest
       2.14 % in the final sign-off run)
   * - D2
     - The same with VBCI late: the pin falls towards 0 V.
     - serious
     - Same fix as D1.
     - as D1
   * - D3
     - The window misses its 1 % target at code 0 high; M0 and MO3 are the second largest
       term. The reader proposes four times their area in more fingers at the same L.
     - serious (target)
     - Not taken. More fingers at the same L raise M0's W/L to 40, which puts M0 near 2 UT
       of VSD at 21 nA on ff and adds about 5 % at 30 nA there (row limit 8 %, now
       5.99 % in the final sign-off run). The reader found a longer L adds 2 % of systematic error. A uniformly
       larger core (1.78 times) lowered the sigma from 1.07 to 0.97 % but not the margin
       and cost 0.8 us of settling (design notes).
     - window rows; target in ``signoff/pending``
   * - D4
     - Both channels from idle to 100 nA settle in 18 to 27 us, and the sequencer's
       code-0 wait has no clock period in the plan.
     - minor
     - The datasheet limits CLK to 100 kHz, so the eight-clock hold at code 0 is at least
       80 us.
     - testmode rows from reset at every corner (pass = 1)
   * - D5
     - With ngspice's default integration the DAC's gate line shows a false error of up to
       5 % after test entry.
     - serious (verification)
     - Every bench already runs with method = gear and reltol = 1e-4, set once in the
       configuration's spice options.
     - testmode and window rows
   * - D6
     - The 98 pF DAC gate line settles within 1 % about 0.4 ms after power-up, and test
       entry kicks it.
     - minor
     - The first code-0 sample comes 175 us after entry, when the test current is within
       0.3 % at ss (testmode bench). The datasheet asks for 0.5 ms after power-up or PD
       before the enables rise.
     - testmode rows; datasheet, test mode
   * - D7
     - Near an axis the idle channel's XMPCD and XMNC leave saturation, so "every device
       in saturation" holds only if they are left out.
     - minor
     - They leave saturation on purpose where their diode's drain would lie above the
       copy's, and the diode is then a plain one. The headroom bench keeps judging them and
       says so. At 1.4 uA, 0, 45 and 90 degrees on ss every judged device is saturated
       (64.4 mV in the final sign-off run). On tt and ff, and at the fast crossings, XMNC is in triode at 1.4 uA
       (doc/crossings.rst).
     - headroom row at ss (met); crossings
   * - D8
     - XMC0 in triode at 10 nA on ff draws 130 pA of gate current, +0.6 % at 10 nA and
       +0.16 % at 30 nA.
     - minor
     - Accepted. The 10 nA stretch row is judged at tt (1.43 % in the final sign-off run), and 30 nA on ff reads
       5.99 % against 8 % in the final sign-off run.
     - magnitude rows
   * - D9
     - The pin sits 0.578 V below VDD at 1.4 uA on ss, not 0.52 V.
     - minor
     - The datasheet and README give 0.58 V.
     - datasheet pins table
   * - D10
     - Settling, the 30 nA error on ff and the static error on ss miss or barely meet the
       plan's targets.
     - minor
     - Recorded in ``signoff/pending`` with their attempts.
     - ``signoff/pending``

Review of the power-up and power-down plan
------------------------------------------

R30 to R34 and R36 come from a fresh reading of the specification and of the plan's
power-up, power-down and three-input sections. R35 and R37 to R39 concern the
three-input channel and are taken up with it. The fixes below are as built, and the
figures come from the final sign-off run named in the README unless the row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R30
     - A gate that holds the output cascodes off lets the copies' drains rise to VDD, and
       when it opens about 10 fC reach IOUT, about +80 % for 0.2 us at 100 nA.
     - serious
     - The copies always conduct, and until READY their current goes to thick-oxide
       dumps. The plan's swap of two cascode gates was built first and pushed a spike of
       about 60 % into IOUT through the cascodes' gate capacitance, so the steering now
       sits after the single cascode, as a transmission gate to each output and a dump,
       both switched by READY. The cascode gate never moves.
     - startup_peak and pd_wake_peak at every corner
   * - R31
     - A PTAT delay is shortest on ff, where the channels recover slowest, so a delay
       sized on ss opens onto an excursion at 100 nA and 30 nA.
     - serious
     - The delay switches when its capacitor comes within a PMOS threshold of VDD, so it
       spreads less than the PTAT unit. At wake the return lines start from VSS and every
       channel approaches from below. At power-up a current-limited pull-up lifts the
       return lines while the detector is high, so the channels come down through their
       own diodes before READY.
     - startup_peak and pd_wake_peak at every corner; the powerdown bench prints the
       wake at 30 nA (settle_30n_us, peak_30n_pct)
   * - R32
     - At wake there is no delay, because PD holds the detector low.
     - serious
     - READY rises a delay after the later of the detector's fall and PD's release, and
       either discharges the delay capacitor at once.
     - the powerdown bench's second, 20 us pulse (settle_short_us); pd_wake_peak; the
       planted fault ready_delay_kept_through_pd, caught by pd_current_typical
   * - R33
     - With a 1 ms ramp a delay-only gate opens below the supply range and passes the
       slow ramp's peak of 3 to 7 %.
     - serious (as found), resolved by measurement
     - The peak is judged from the moment VDD reaches 1.08 V, as the specification's row
       asks, and no supply threshold is used. The bench also prints the peak over the
       whole ramp (peak_ramp_pct).
     - startup_peak, 10 us and 1 ms ramps
   * - R34
     - About 20 flip-flops of the sequencer on the macro's supply would break the power-down
       budget.
     - serious
     - The sequencer sits on the chip's digital supply. The flow bench prints its leakage
       at the flow's corners from the power report, and the datasheet states it.
     - logic_flow (leakage lines); datasheet, Power-down
   * - R36
     - An idle channel precharged to its 30 nA level would decay as 1/t and hold Iout
       above +4 % for about 14 us on ff at wake.
     - serious
     - The parked return lines sit at VSS, so at wake an idle channel has nothing to
       shed. The power-up precharge is current-limited (a thick-oxide PMOS), and READY
       covers the idle channel's decay. The IN3 cases come with the three-input channel.
     - pd_wake_peak and startup_peak at 0 and 45 degrees

Review of the power-up and power-down circuits
----------------------------------------------

The circuits as built depart from the plan in the output steering and the precharge, so
one fresh reader reviewed them from the specification, the plan and a page that states
the changes, without the project's cells, benches or documents. The reader's figures
come from small decks of single kit devices and from hand estimates, and the failing-case
column keeps them. The last two columns give our response and the runs that cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P1
     - At power-up on ff, 85 C at 30 nA the precharge (6 to 10 uA) lifts every return
       line far above its level, and with 5 pF a line would still be 10 to 14 % high when
       READY opens (reader's estimate).
     - serious
     - The precharge PMOS is now a thick-oxide 0.5u/0.5u device, weaker than the lv one,
       and it also removed 0.24 % of error at 30 nA on ff. Measured at 30 nA, the peak
       from VDD at 1.08 V stays below the row's 4 %.
     - runs of the startup bench at 30 nA on revision b112745, before the third channel,
       outside the sign-off: at most 3.75 % on ff, 85 C, 1.32 V and 3.10 % on ff, 85 C,
       1.08 V (45 degrees, 1 ms ramp; under 0.05 % with the 10 us ramp)
   * - P2
     - In power-down the dump holds the transmission gate's inner node at VSS, so an
       output that the chip holds at VDD - 0.35 V leaks 3.5 nA through the 2u/0.13u NMOS
       on ff, 85 C (reader's deck).
     - serious
     - The gates are now 0.15u/0.13u NMOS and 0.5u/0.13u PMOS. Turning the dumps off in
       power-down, as the reader proposed, was tried and let the parked copies' leakage
       reach IOUT (pd_iout 1.08 nA on ff), so the dumps stay on.
     - pd_iout at every corner; a scratch run of the powerdown bench on ff, 85 C, 1.32 V
       with IOUT held at 0.97 V, made before REF was parked: 0.45 nA
   * - P3
     - The delay grows with VDD, so wake at the supply crossings may approach 50 us.
     - minor
     - Measured at the crossings, below 50 us.
     - runs of the powerdown bench at 100 nA, 45 degrees on revision b112745, before the
       third channel, outside the sign-off: 35.79 us on ss, -20 C, 1.32 V and 29.31 us
       on ff, 85 C, 1.08 V
   * - P4
     - READY has no hysteresis, so a fast supply step (1.08 to 1.32 V in 100 ns on ff)
       could drop it for about 2 us, and a glitch on the detector blanks the outputs for
       the whole delay (reader's model of the detector).
     - minor
     - Not fixed. No bench steps the supply, and the specification has no such row. It
       stays open in ``signoff/pending``.
     - none yet
   * - P5
     - A PD shorter than a clock could slip past the sequencer, and a test started within
       the ready delay after PD fails, since the comparator is still blanked.
     - minor
     - The sequencer already captures PD asynchronously, so a short PD ends a run. A test
       started too early fails rather than passes. The datasheet asks for 0.5 ms between
       PD's release and the enables (P7).
     - logic bench cases with PD pulses shorter than a clock; datasheet, Power-up and
       power-down
   * - P6
     - Every test start joins the ICMP gate's inner node at VSS to ICMP near VDD, a kick
       on VBCP, and in power-down the ICMP gate leaks up to 18 nA on ff (reader's deck).
     - minor
     - The smaller gates cut both. The kick falls inside test mode, where the sequencer
       waits before its first sample.
     - testmode rows at every corner; pd_current on ff
   * - P7
     - Found later: a test started 50 us after PD falls failed on ss, -20 C; PD parks
       the DAC's gate line at VSS.
     - serious
     - Datasheet: 0.5 ms after PD, as after power-up.
     - no bench tests after PD

Review of the three-input channel
---------------------------------

R35 to R39 come from a fresh reading of the plan's three-input section. R36 is answered
under the power-up and power-down plan above; its case with IN3 tied to VDD now runs in
``make in3-tied`` on this revision, outside the sign-off, where pd_wake_peak reads 2.50 %
and startup_peak 1.85 % at most (ss), both met. The channel was built to the plan with
the fixes below, and no fresh reader has reviewed the circuits as built. Figures come
from the final sign-off run named in the README unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R35
     - EN3 falling during a three-input run turns the remaining pairs back into 1-2, and
       a dead channel 3 passes.
     - serious
     - The sequencer latches EN1 to EN3 when a run starts and steers from that register.
       A change of EN3 or a PD during a run ends it with DONE set and PASS low. EN1 or EN2
       falling during a run still returns it to idle with DONE low, as in the two-input
       run, because their fall is the tester's way to clear a result and start again; a
       run cut that way reports nothing, so it can't pass either.
     - logic_bench: EN3 dropped in each pair, one with channel 3 dead, and EN3 rising in
       a two-input run; the fault steers_follow_raw_enables.patch, which the logic bench
       catches (its [[fault]] in signoff/ditvecmag.toml)
   * - R37
     - The wait after a pair change is two clocks shorter than at the first start.
     - minor
     - Ten clocks on code 0 after every steer change, the first start included (141
       clocks from the enables' rise to DONE with EN3 high, 49 with EN3 low). The tester
       clock limit with channel 3 starting from idle at ss, -20 C is in the datasheet's
       three-input section.
     - testmode3 at every corner (test_mode3_error, test_mode3_pass); the logic bench's
       run-length and pair cases
   * - R38
     - A lone steer on channel 3 outside a run lets both groups into IN3.
     - minor
     - The DAC's group A goes to IN1 or IN3 and group B to IN2 or IN3; IN3 takes a group
       only for exactly the pairs 1-3 and 2-3, nothing is steered for any other pattern,
       and the reference is on only for a pair. The sequencer's steers are low outside a
       run.
     - logic_bench (case_lone_steer); testmode3 at every corner
   * - R39
     - sigma along (1, 1, 1) and the window margins of the pairs with channel 3 had no
       bench.
     - minor
     - The mismatch3 bench (20 fixed-seed samples at 300 nA, tt) and the window3 bench
       (pairs 1-3 and 2-3, codes 0 and 3, 100 fixed-seed samples at every corner, as the
       two-input window rows).
     - mismatch3_sigma; window3_low_margin and window3_high_margin

