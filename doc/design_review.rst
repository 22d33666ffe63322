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
     - testmode rows from reset (PASS = 1 at tt); the logic bench is not built yet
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
     - Partly handled. The input now sits one follower VGS above the gate line, with
       matched cascodes, which cures the low-current case at tt. On the fast, hot corner
       the sg13_lv_nmos devices leak tens to hundreds of nA at VGS = 0 (154 nA for the
       10u/1u follower), so Iout reads 280 nA at zero input. Still open.
     - magnitude and function rows at ff, 85 C (pending)
   * - S3
     - The test window has no mismatch budget, so good chips can read PASS = 0.
     - serious
     - Confirmed by the new window bench (code 0, 20 fixed-seed samples at tt): the
       margins have a sigma near 3 % and mean less three sigma of -2.0 % (low) and
       -7.2 % (high). Still open. The whole test path needs about 1.3 % sigma.
     - rows window_low_margin and window_high_margin (pending)
