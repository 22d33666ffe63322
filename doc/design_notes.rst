Design notes
============

Each entry is a failure we met on the way, with its cause and the fix. Figures are from
the schematic at the typical corner unless the entry says otherwise. They come from
single-bench runs (``signoff sim signoff/ditvecmag.toml BENCH --corner CORNER``) and from
small ngspice decks of one block or device with the kit's models, made while designing,
and the corner figures from the whole ``signoff run`` recorded in the README.

Wide single fingers
-------------------

A 40u/2u PMOS drawn as one finger needed 114 mV more VSG at 21 nA than the same device
in four 10 um fingers. The kit's model goes wrong for single fingers wider than about
15 um. Every device now keeps its fingers at 10 um or less.

Loop diodes on the fast, hot corner
-----------------------------------

With W/L = 20 the loop diodes sat at 2.6 UT at 21 nA (ff, 85 C), and the core alone read
+5.8 % at 30 nA with ideal inputs. W/L = 8 raises that to about 4 UT and gives +1.7 %,
while the moderate-inversion error at 1.4 uA grows to -1.5 %. We chose W/L = 8 at 72 um2.

NMOS Early effect
-----------------

The first input mirror used a plain NMOS return. Its output at Q copied 21 nA as 30 nA,
because the kit's sg13_lv_nmos loses about 30 % of current per volt of drain in weak
inversion at any length we tried (3 to 20 um). Both NMOS mirrors are now cascoded, with
the cascode gate on a top diode of the input, so the bottom devices see the same drain.

Self-cascoded output mirror
---------------------------

A self-cascoded (composite) output mirror drifted by 11 % between 0.2 and 1.0 V at its
output. Its bottom device runs in the linear region, where a few mV that the top device's
drain pulls on the middle node move the current by percents. It was replaced by the
cascoded mirror with a follower-driven input described above.

Cascode on DC in triode
-----------------------

At 1.4 uA the output mirror's input sat at 0.59 V and DC at 0.60 V, so the cascode on DC
had no VSD left. Wider cascodes and follower in the output mirror brought the input down
to 0.53 V, and the VBCP diodes went from 0.5u/12u to 1.5u/12u, which lifts VBCP from
0.14 V to 0.30 V. The cascode now has 0.15 V, and MC1 and MC2 keep 0.18 V.

Zero-input floor
----------------

At zero input Iout reads about 11 nA, and at 10 nA the error is 39 %. The NMOS return and
output devices cannot turn off below VGS = 0, where a W/L = 4 sg13_lv_nmos still carries
about 4 nA at 27 C. Going from W/L = 10 to 4 lowered the floor from 15 nA to 11 nA.
The 10 nA stretch row stays unmet.

Leakage on the fast, hot corner
-------------------------------

At ff, 85 C Iout reads 280 nA at zero input, and the error is 210 % at 100 nA. At VGS = 0
a 10u/1u sg13_lv_nmos leaks 154 nA there, and the followers of both NMOS mirrors are of
that kind. Their leakage lifts the gate lines until the mirrors sink it. The
sg13_hv_nmos leaks 12 to 20 pA in the same test and has an Early voltage near 20 V, so
an NMOS mirror of thick-oxide devices, with a level shift at the output mirror's input,
is the candidate fix. It changes the architecture and needs a design review first.

Window reference drawn by width
-------------------------------

The first reference scaled the unit's W by 1.35 and 1.48 and read 1.65 and 1.94 times
the test current. The kit's NMOS current density grows with finger width (12.9 nA/um at
4.5 um, 19.3 at 9 um, 24.8 at 13.3 um, at one VGS). The references are now counted from
identical cells, 23 at the input of a cascoded ratio mirror and 31 and 34 at its outputs.
A first cut of that mirror tied the input cascode's gate to the wrong node, so the PMOS
copy starved at 5 nA. With the connection mended the ratios read 1.362 and 1.494 at
code 0 and 1.353 and 1.483 at code 3, against 1.348 and 1.478 nominal.

Bias reference at the wrong drain voltage
-----------------------------------------

A 9u/10u unit passes 100 nA with its drain at 0.15 V and 124 nA at 0.6 V. The bias
block therefore holds its reference device's drain near 0.6 V through a weak follower,
rather than using a plain diode for VBN. The test DAC's units are cascoded with their
drains at one unit VGS, so they sink about 80 nA, not 100 nA, at the typical corner.
The test only compares currents made from the same units, so this costs nothing there.

Comparator decision time
------------------------

A plain cascoded mirror into a node of the comparator, followed by inverters, could not
decide 2 nA in 40 us: the 0.5 pF of ICMP wiring slews at 3.6 mV/us, and the node runs to
a rail after each decision. The node is now held near the first stage's trip point by an
NMOS and a PMOS follower driven from that stage. A high-gain first stage made this loop
ring, so it runs at a few hundred nA with short channels, and a large load on the bias
node coupled the second stage's edge back and relaxed at ff, 85 C, so that load is small.
A 2 nA margin at 135 nA now decides within 4 us at all three corners.

Headroom at the slow, cold corner
---------------------------------

At ss, -20 C and 1.08 V with 1.4 uA the two loop diodes leave Q at 0.17 V, while the
cascoded return needs its follower level plus a saturated cascode, about 0.35 V. The
headroom row reads -265 mV and the error grows to 62 % at 1 uA. This is not mended yet:
cascodes at Q cannot fit there, and without them the NMOS Early effect returns.

Revised signal path
-------------------

The leakage and headroom entries above were closed by the revised architecture: every
NMOS that carries signal is an sg13_hv_nmos, the return at Q is a single device, and the
output comes from three PMOS copies of M0 with MC draining through a PMOS cascode to
VSS. The entries below are from that revision.

Static error on the slow, cold corner
-------------------------------------

The architecture budgets 2 % of static error from 100 nA to 1 uA at every corner, half
the specification's 4 %. At ss, -20 C and 1.08 V the budget is not reached. We made
three attempts, each measured with the magnitude bench at that corner and split stage
by stage at 1 uA and 45 degrees with a diagnostic deck of the whole circuit.

1. First revised cut (loop devices W/L 8, hv return 100u/10u, pin cascode on VBCP, DC
   cascode 40u/1u): -4.40 % at 1 uA and 30 degrees, which misses the row. At 45 degrees
   the pin mirror gave -0.67 %, the return -1.0 %, the core -1.8 % and the copies
   -0.83 %.
2. Pin cascode on a line of its own (VBCI, 0.09 V under VBCP at ss), so the pin mirror's
   output sits near its diode (-0.45 %); return at W/L 15 (-0.17 %); DC cascode at
   W/L 160 so that MC keeps more VSD; loop devices at W/L 10: -3.28 %. The wide pin
   cascode then sat in triode at 1.4 uA on one channel, and the headroom row read
   -77 mV.
3. A narrower pin cascode (10u/1u), whose VSG grows with the current, with VBCI from an
   8u/4u diode: headroom +37.6 mV and -3.65 % (schematic), -3.64 % with the extracted
   core.

What remains is physical at this corner. The loop runs at IC 0.6 to 0.9 at 1 uA (about
-1 % at 45 degrees), MC has only 0.2 V of VSD above the cascode on DC, which cannot
drop below one VSG when VBCD rests on VSS (-0.55 %), the copies see 0.27 V against
M0's 0.43 V (-0.76 %) because IOUT keeps its compliance to VDD - 0.35 V, and the return
loses -0.83 % between Q at 0.25 V and its diode at 0.61 V. A W/L 20 return would gain
0.1 % for 3 us more settling, and a W/L 12 loop 0.6 % for +1.1 % at 30 nA on the fast,
hot corner. The row is met with 0.35 % to spare, and the budget stays unmet at this
corner. The drain levels were designed out later (see "Drain levels designed out"), and
the budget is now met there with 1.99 %.

Return line and settling
------------------------

With the return at 200u/10u the settling bench read 16.9 us on the fast, hot corner,
against 10.7 us at 100u/10u. The return line's gate capacitance sets the slowest pole at
71 nA a channel. 150u/10u reads 13.7 us there (13.73 us with the extracted core), inside
the 15 us design target.

Operating points without the transient fallback
-----------------------------------------------

Once the benches stopped accepting ngspice's transient fallback, the supply sweep failed
at the first point on the slow, cold corner and at 1.11 V at the typical one, and so did
the start-up bench's operating point. The sweep at the typical corner still failed with
the first cut's lv test DAC in place and passed without it; the hv DAC that replaced it
sweeps cleanly. Source and gmin stepping with more steps did not
help. A 1 TOhm shunt on every node (rshunt = 1e12, 1 pA at 1 V against 10 nA of the
smallest input) converges them. It is set once in the configuration's spice options.

Common centroid with an odd finger count
----------------------------------------

Five 9u/4.5u fingers gave W/L 10 at 202 um2, but the layout script needs an even finger
count to place each device on the common centroid and refused it. The loop devices are
six 7.5u/4.5u fingers instead, the same W, L and area.

Extracted core in the benches
-----------------------------

The extracted core's devices are renumbered fingers, so benches that read a loop
device by name stopped with an error once the layout replaced the schematic. The
headroom and Early benches now read the core through replicas of its devices, which
`scripts/core_replica.py` types out from `cells/tlcore.sp` and the benches set to the
core's own net voltages. The magnitude bench takes the core and its copy together at
the output cascode.

Start-up from a supply at 0 V
-----------------------------

Without the transient fallback the start-up bench's operating point at 0 V of supply
failed on the slow, cold corner. The ramped run now starts from every node at 0 V
(``uic``), which is what a power-up is, with the pad supply ramped with VDD. Starting
from 0 V with the pad supply already up, or with the pad node at 0 V and the tester at
0.5 V, stopped the time step in the pad's protection diodes, so the pad node starts at
the tester's level.

Test path on thick-oxide cells
------------------------------

The first test path mirrored IREF through a PMOS mirror in the comparator and had a
window sigma near 3 %. The DAC is now made of identical 0.5u/40u sg13_hv_nmos cells, 23
to a unit, and the reference counts 31 and 34 cells per 23 (1.348 and 1.478), so the
ratio needs no mirror. Its cascodes double as the switches, steering each group to its
output or to VDD, so a code change does not move the gate line. The comparator holds its
one input node, where ICMP and IREF meet, at one hv VGS (0.45 to 0.63 V over the
corners) with a follower of each polarity, and no thin-oxide NMOS touches that node.
In the sign-off run recorded in the README (extracted core, 20 samples at the typical
corner) the margins have a sigma near 1.1 %, and the high margin keeps only 0.03 %
above three sigma. Iout sits about 1 % high in the window at
code 0, mostly because the idle channels' 1 GOhm source networks draw about 0.9 nA from
each pin, which adds to the test current as the signal path sees it.

Ports that differ from the plan
-------------------------------

The input mirror takes VBCI, the pin cascode line, in place of VBN and VBCP, because its
return is a plain diode and its cascode needs a lower line than the output cascodes.
The bias block gains VBCD and VBCI, and the output mirror VBCD, the gate line of the
cascode on DC. The comparator has one input port, ICMP, on which the DAC's IREF output
lands at the top level.

Enable synchronisers
--------------------

EN1 and EN2 first reached the sequencer's state machine directly, on the assumption that
the tester drives them from its own clock. Nothing guarantees that, so each enable now
passes a two-flop synchroniser of its own, and the two are combined after the chains.
The analog test path still takes EN1 and EN2 directly, and only the sequencer sees them
two clocks late. In the testmode bench at the typical corner DONE now rises at 505 us
rather than 485 us, well before the pass bit is read at 535 us, and the figures are
unchanged. The logic bench raises EN2 1 ns before, at and 1 ns after a clock edge, and
expects CMP_EN on the third edge that sees it high.

Model of the copies at 1 uA
---------------------------

The model's first cut took each copy's Early voltage as ID/gds at the copy's own drain
voltage and applied it linearly from M0's drain. At 1 uA on the typical corner MO1 sits
at 0.24 V of VSD, close to its saturation edge, where gds is three times its value at
M0's 0.35 V, so the copy term read -3.4 % where the transistors give -1.6 %. The model
now takes the secant Early voltage between the two drain voltages, from two runs of the
drawn device at the same gate. Its curve then follows the transistors within 0.05 % of
1 uA at the typical corner and within 0.11 % at the three corners (model bench).

A first fit of VT0 started from a trial device with VT0 = 0, whose diode voltage at
0.5 nA is negative and outside the solver's bracket, and the fit returned 226 mV with
curves 68 times off. The fit now starts from the largest simulated VSG and steps VT0 by
the mean residual until it settles (358 mV at the typical corner, diode curve within
0.8 % from 0.5 nA to 2 uA).

The secant Early voltage has a pole where a copy's drain sits at its diode's level, as
MO1 does near 30 nA on the fast, hot corner. Read between tabulated points it gave
values of either sign and any size. The model now tabulates 1/VA, which passes smoothly
through zero, and leaves out the points where the two drains lie within 2 mV.

Signed error in the plots
-------------------------

The first error-against-amplitude plot took the transistors' error against the nominal
amplitude and showed +4 % at 30 nA on the typical corner, where the sign-off reads
0.85 %. The 1 GOhm source networks draw about 0.9 nA from each pin, so the pins carry
more than the nominal current. The magnitude bench now prints the signed error against
the measured pin currents beside its absolute value, and the plot uses that.

Stretch row and weak inversion at 1.4 uA
----------------------------------------

The stretch row asks for 1.5 % from 100 nA to 1 uA at the typical corner, where we read
1.93 %, and the specification wants the loop in weak inversion up to 1.4 uA, where it
reaches IC 0.36 to 0.86. Both call for a larger loop W/L or more drain voltage on the
copies. We made four attempts on copies of the design, each run with the magnitude bench
at the three corners and the headroom bench at ss, with the core as a schematic
(``signoff sim ... --schematic``, where the present design reads 1.93 %, 3.64 % and
5.95 % at 30 nA on ff).

1. Loop devices at W/L 12 (54u/4.5u, six fingers): 1.73 % at tt, 3.39 % at ss, 7.15 %
   at 30 nA on ff.
2. Loop devices at W/L 15 (60u/4u): 1.51 % at tt and 3.15 % at ss, but 8.98 % at 30 nA on
   ff, which fails error_30n (8 %). The diodes' reverse current at 21 nA sets that end.
3. VBCP from a 20u/2u diode instead of 40u/2u, so the copies of M0 get more VSD: 1.77 %
   at tt, 3.50 % at ss, 6.01 % on ff. The window's high margin at code 0 falls from
   1.58 % to 1.52 % on the schematic (20 samples), and the extracted figure has only
   0.03 % to give.
4. Attempts 1 and 3 together: 1.58 % at tt, 3.25 % at ss, 7.21 % on ff.

The headroom margin stayed at 37.6 mV in every attempt, because another device sets it.
The stretch row needs W/L 15 or more, which breaks the binding 30 nA row on the fast,
hot corner, and W/L 15 lowers IC at 1.4 uA by only a third, far from the IC below 0.1 of
weak inversion, which would need a W/L near 60 (first review, R1). None of the attempts
was taken. Attempt 3 is the first step if the window margin is ever widened. Once the
drain levels were designed out the stretch row was met at W/L 10 (1.28 %), and the loop's
inversion at 1.4 uA is unchanged.

Drain levels designed out
-------------------------

At ss, -20 C, 1.08 V, 1 uA and 45 degrees the error split into the loop's moderate
inversion (about -1.0 %), MC's drain (-0.55 %), the copies at 0.27 V of VSD against M0's
0.43 V (-0.76 %), the hv return with Q at 0.25 V against its diode at 0.61 V (-0.83 %) and
the pin mirror (-0.45 %). We removed the last three by putting each diode's drain at its
copy's level, with a cascode in the diode's own leg and the diode connection taken above
it, so that no new slow node appears.

* M0 drains through a cascode equal to the copies' own (XMC0 in outmirror, core ports N0
  and DM0). The copy term falls to half, because M0 now sits at a lower VSD than MB and
  MA inside the loop and I0 grows with the root of M0's strength. Schematic runs of the
  magnitude bench: 3.65 to 3.29 % at ss and 1.93 to 1.69 % at tt, while the 30 nA error
  on ff moved from 5.95 to 6.11 %, where the cascode is in triode and M0 a plain diode.
  The first cut named M0's drain D0 at the top level, which is also the DAC's code pin,
  and Iout read 22 uA. It is DM0 now.
* The pin diode drains through a copy of the pin cascode (XMPCD), with its gate taken at
  the pin. With 10u/1u cascodes the 30 nA error on ff rose to 6.21 %, because a cascode in
  triode at a gate-source voltage of 0.38 V (magnitude) draws about 25 pA of gate current from each side. 5u/0.5u gave
  6.04 % and 2.5u/0.25u gives 5.98 %. The shorter cascodes also raised the copy's drain,
  and the headroom went from 37.6 to 67.3 mV.
* The return diode drains through an hv cascode (XMNC) whose gate line VBCR comes from a
  replica of Q in the bias block: two lv PMOS diodes of W/L 1 on one PTAT unit and one
  cascode finger above them. At ss QD lies within 57 mV of Q from 300 nA to 1.4 uA.
  Replicas with the loop's own finger (7.5u/4.5u) left the replica 33 mV above Q at ss,
  1 uA. A 20u/2u cascode finger put VBCR within 6 to 30 mV of VDD on tt and ff, because
  the hv body effect adds about 0.15 V at 0.5 V of VSB. An 80u/1u cascode loads R with its
  triode channel on ff and cost 1.2 us of settling, so it is 20u/0.5u.

Together the three changes moved the error at ss from 3.64 to 2.34 %, and the stage split
at 1 uA and 45 degrees now reads -0.01 % for the pin mirror and +0.03 % for the return
(magnitude bench, extracted core). The pin mirror then went from W/L 2 to W/L 1 at the same
area, which took the fast, hot error from 2.01 to 1.88 % for 0.7 us more settling there.

Test DAC cells and the window's sigma
-------------------------------------

We budgeted the window's sigma term by term on transistors before spending area: a scratch
copy of the cells switched each instance's mismatch on or off (mm_ok) from a deck
parameter, and the window bench ran 20 samples for each group. At ss, code 0, the DAC's
units and references gave 0.56 % of the low margin's 1.46 %, against 0.76 % for the
returns, 0.66 % for MO3 against M0 and 0.53 % for the pin pairs. Note that an instance
with mm_ok = 0 draws no random number, so a group switched on alone takes the first draws
of each seed, and the one-instance groups read 10 to 15 % low in 20 samples (60 samples
agree with gm/ID times the threshold sigma).

The units went from 0.5u/40u to 0.5u/120u. At 3 to 6 nA a cell then sits in moderate
inversion (gm/ID 11.5 /V at ss against 16.9), so three times the area cuts the DAC's share
by 2.5, to 0.23 % at ss, code 0. The gate line grew from about 27 to 98 pF. With the old
two-unit diode and L = 160 um it settled with a time constant near 94 us at ss, and the
code-0 test current was 8.8 % high at the first sample, so the diode now has four units
fed four units of current. The cascode line's diode went from 1u/20u to 1u/30u, because
with the longer cells the units' drains sat at 0.16 V, below their saturation voltage.
L = 160 um with a 1u/40u cascode diode left the reference's cascodes only 0.12 V below ICMP
on ff, and bought little once the signal path dominates.

The model's budget (model bench, kit's constants) agrees with the transistors within 7 %:
at ss, code 0 it gives 1.12 % and 1.02 % for the low and high margins against 1.15 % and
1.05 % from 20 samples.

Targets of the margins that stay open
-------------------------------------

The architecture's Margins section sets targets beyond the rows. These remain unmet, each
after the attempts below (whole circuit, extracted core, unless a line says schematic).

*Window at 1 % at every corner and code.* The rows (at least 0 %) are met everywhere, and
the least margins are 0.53 % (ss, code 0, high), 0.71 % (ff, code 0, high), 0.87 % (tt,
code 0, high) and 0.96 % (ss, code 3, low). At code 0 the high margin's mean is 3.7 to
4.0 %, so sigma would have to fall to about 0.9 % at ss and 0.57 % on ff, where it reads
1.05 % and 0.72 %, and the signal path alone is above that.

1. Longer DAC cells (above): ss, code 0, high from -0.12 to 0.46 %.
2. More area in the input channel: pin pairs of 392 and 800 um2 and returns of 2250 and
   2940 um2 lower the channel's sigma from 0.78 % to 0.65 to 0.70 %, for 16 to 24 us of
   settling on ff (limit 20 us). A 3:1 pin mirror into a three-unit return diode, which
   runs the return line at three times the current, settled in 13.97 us against 13.95 us,
   because the pin line slows by as much as the return line speeds up.
3. The core at 1.78 times the area (fingers of 10u/6u, same W/L, core as a schematic): sigma
   at ss, code 0, high went from 1.07 to 0.97 %, but the margin read 0.33 % against 0.41 %
   with the drawn core of the present size, because the static error moved, and settling
   on ff grew by 0.8 us.
4. A smaller return (100u/10u): settling on ff 10.95 us, but the window's sigma grew and
   the margins fell to 0.21 % (ss, code 0, high) and 0.31 % (ss, code 3, low).

*Static error at most 1 % at 45 degrees over the test-mode range on ss.* It reads -1.50 %
at 707 nA and -1.94 % at 1 uA, all of it in the core and its copy: moderate inversion
(about -1 %), MC's drain, which cannot come below one PMOS VSG while VBCD rests on VSS
(-0.55 %), and the half of the copy term that the cascoded M0 leaves. Attempts: the
cascoded M0 (+0.36 %), the stretch row's loop sizes W/L 12 and 15 (above, both fail the
30 nA row on ff or move it close to its limit), and the core at 1.78 times the area (1.87 %
from 100 nA to 1 uA at ss with that core as a schematic, against 1.98 % with the drawn
core, and -1.42 % at 707 nA and 45 degrees against -1.50 %).

*4 % at 30 nA on every corner.* ff, 85 C reads 5.92 %. The loop diodes sit at 3.3 UT of VSD
at 21 nA there and their reverse current sets it. The attempts are those of the stretch
row (W/L 12 and 15 raise it to 7.2 and 9.0 %), and W/L 1 in the pin mirror, which took it
from 6.14 to 5.92 %.

*Settling within 10 us.* ff, 85 C reads 14.65 us. The return line at 71 nA a channel
sets it. Attempts: a 3:1 return ratio (13.97 us), a 100u/10u return (10.95 us, with the
window margins above), and the return cascode at 20u/0.5u rather than 80u/1u (13.91 against
14.97 us).

Start-up with cascoded diodes
-----------------------------

A fresh reader of the changes (review finding D1) forced the cascode lines to arrive late
and saw Iout run to several uA. On the project's own bias the start-up bench then showed
Iout peaking at 1.32 uA (tt), 1.16 uA (ss) and 0.83 uA (ff) against 0.30 uA after a 10 us
supply ramp, where the revision before the cascoded diodes had no peak (0.30 uA at tt
and ss, same bench). The bench now prints peak_pct, Iout's largest value over the run
against its final value. VBCP and VBCI start near VDD and one PTAT unit slews them down
through the gate capacitance of the cascodes, so for several microseconds M0's and the pin
diode's cascodes are off, N0 and the pin fall, and the copies run high when the lines
arrive. We made three attempts.

1. Hold VBCP and VBCI at VSS through small hv NMOS devices while the start-up detector
   DET is high, so every cascode is fully on and each cascoded diode a plain one: the
   peak fell to 33 % (tt) and 119 % (ss) and stayed at 172 % (ff). This is in the design.
   On ss the rest comes later, when VBCD, made from VBN, comes down and MC suddenly
   conducts. On ff it comes during the ramp, while VBCP and VBCI sit close to VDD on a
   weak unit current.
2. The detector's pull-down XMSD driven from VBN rather than VBL, so that DET holds the
   lines until VBN is up: 2.77 uA at ss.
3. VBCD held at VSS with VBCP and VBCI: 5.71 uA at ss.

With a 1 ms ramp the peak is 3 to 7 %. The first attempt stays in the design, and the
ready gate below removed the rest.

Power-up, power-down and wake
-----------------------------

The copies of M0 now always conduct while the bias runs, and until READY their current
goes into thick-oxide dumps to VSS. READY rises a delay after the later of the start-up
detector's fall and PD's release. Both the detector and PD discharge the delay capacitor
at once, so a short PD restarts the delay. The failures on the way there:

* The plan's gate swap (each copy with two cascodes, one to the output and one to a
  dump, whose gates trade places at READY) pushed a spike of about 60 % into IOUT through
  the cascodes' gate capacitance. The steering now sits after a single cascode, as a
  transmission gate to the output and an hv dump, both switched by READY, so the cascode
  gate never moves.
* Switching ICMP while the comparator was disabled let its node rise near VDD. The copy's
  cascode went into triode and its gate charge kicked VBCP, M0's own cascode line, so
  Iout jumped. ICMP is now steered only while READY and CMP_EN are both high.
* The start-up injector as an hv NMOS came on too slowly at ss, where its threshold is
  highest, and the bias start took far longer than the start-up row allows. It is an lv
  NMOS 1u/1u again, with its drain on PDN, so in power-down it holds no voltage.
* The parked PTAT pair leaked through its K = 4 device (lv NMOS 36u/10u, about 170 nA on
  the fast, hot corner at full VDS). A drain switch now lets its drain fall to its source
  in power-down.
* The start-up bench first took the peak over the whole run and then from the end of the
  ramp. It now takes it from the moment VDD reaches 1.08 V, as the specification's row
  asks, and still prints the peak over the whole run (peak_ramp_pct).

At wake the return lines start from VSS, so every channel approaches its current from
below, and the ready delay covers the recovery. The figures are in the datasheet. In
power-down the supply current on the fast, hot corner is about 105 nA against 150 nA.
How that current splits among the blocks has not been measured.

The first full sign-off after these circuits went in failed in three places:

* The error at 30 nA on the fast, hot corner rose from 5.92 to 8.13 % (row 8 %). IOUT
  carried 0.6 nA more than its copy. That was the gate current of the transmission gate's
  NMOS (2u/0.13u with its gate at VDD), which flows out through the channel into the
  output. The gates are now 0.15u/0.13u NMOS and 0.5u/0.13u PMOS, which still pass 1.4 uA
  with a few mV across them. The lv precharge PMOS leaked about 40 pA into each return
  line on the same corner, so it is a thick-oxide device now. Together they bring the
  error back to 5.99 % (magnitude bench, ff).
* Supply rejection read 104 % on ss, -20 C. In the sweep to 1.32 V, DET rose to 0.64 V,
  because the detector's pull-down (9u/2u) sank no more than the pull-up on that corner.
  The thick-oxide NMOS that discharges the ready delay then conducted, READY fell and the
  outputs went to their dumps. The pull-down is four times wider, and DET stays low over
  the supply range.
* The window bench's first operating point failed on 41 of the 200 tt samples. With
  READY and the precharge enable given their running levels as a start (.nodeset) all 200
  converge. The next full run lost one ff sample in 600 the same way, and giving the
  start-up detector and the ready delay their levels as well brought it back.
* In the run after that, one ss sample at code 0 was refused by the bench's own check that
  the high margin has settled to 0.01 % over its last 10 us. Its high margin is about
  0.04 %, so the comparator's node sits at balance and drifts for hundreds of us (0.62 to
  0.58 V from 41 to 200 us), and at 41 us the ratio still moves by 0.05 % in 10 us. We
  first widened the check to 0.1 %, which eased a gate, and took that back: a sample that
  has not settled at 41 us is now run again to 121 us and read there, against the same
  0.01 %. This sample settles there with a high margin of 0.037 %.

* The power-down bench stopped with too small a time step on the pad's protection diodes
  at READY, first on one tt run at a maximum step of 200 ns and then on another at 100 ns,
  and the peak read there moved with the step (1.2 % at 200 ns against 0.12 % at 100 ns
  in one run). The bench now takes at most 50 ns, and every run of the final sign-off
  completes.

The review of these circuits (design review, P2) proposed turning the dumps off in
power-down, so that an open gate would not see the output's voltage. We tried it, and
the parked copies' own leakage (about 1 nA on the fast, hot corner) then reached IOUT
(pd_iout 1.08 nA against 1 nA), so the dumps stay on and the smaller gates keep the
leakage from a held output to 0.45 nA.

Turning inputs near 12 degrees
------------------------------

With the inputs turning from 0 to 90 degrees in 180 us at 300 nA, Iout dips by 0.57 % and
peaks by 0.95 % against its static value (typical corner, dynamic bench on this revision;
-0.44 and +1.16 % on ss, -0.76 and +0.31 % on ff). We traced it on the revision before
the drain-level changes, where it read -0.56 % near 9 degrees and +0.98 % near 13. The dip is the return
gate line of channel 2. At rest IN2 carries only the 1 nA that the channel network draws,
so the line (about 3.7 pF of gate) sits at 0.28 V with a time constant near 130 us and has
to climb to 0.40 V. At 9 degrees the pin copy carries 44 nA while the return's output
carries 6 nA. The peak follows when the return catches up: Q2 falls from its idle 0.95 V
at up to 35 mV/us, MC2's gate capacitance to its own N0 well draws up to 16 nA from N0,
and M0 and its copies rise by about 2 % for a few microseconds. The extracted core adds
29 fF of Q2 to N0 wiring (peak 0.98 % against 0.70 % on the schematic).

We found no cheap mend. A standing current into the return diode, cancelled at Q, makes the
return faster, so Q2 falls faster and the peak grows (1.10 to 1.46 % for 2 to 20 nA).
An uncancelled current at Q raises the static error near the axes (0.83 to 4.38 % along
the turn), and a capacitor from Q to VDD trades the peak for a deeper dip. The datasheet
gives the dynamic error against turning rate instead, and notes that it assumes about
1 nA of idle current in the channel.

Third channel
-------------

MC3 joins MC1 and MC2 in the N0 well. With channel 3 idle (Q3 tied to VDD in the core's
own bench, tlcore_core), the core alone reads 5.20 % at 30 nA on ff, 85 C, 1.32 V
(extracted, ``signoff sim signoff/tlcore.toml core``) against its 5 % row, where the
two-input core read 4.66 %. The schematic core reads 5.42 %, and 4.88 % with MC3 taken
out. Zero-volt sources on MC3's terminals in a copy of the core show where the 0.54 %
goes: at 30 nA MC3 draws 339 pA from N0 (278 pA into its bulk, which is the N0 well, and
61 pA into its source), and 533 pA leave its drain at DC, which the bench holds at 0.2 V.
Most of it is the drain junction of MC3 reverse-biased by about 0.9 V at 85 C, and the
rest is tunnelling through its 1215 um2 of thin gate oxide from Q3 at VDD. M0 supplies
all of it, so the copies run high. Three attempts, on the schematic core at ff:

* MC3's gate held 0.3 V above VDD, to turn it off harder: 5.71 %. The leakage is not
  channel current, and the gate's tunnelling to the drain grows with the gate voltage.
* MC3 in two fingers instead of six, for a smaller drain: 5.39 %. The drain's area is
  shared between fingers already, so little junction goes.
* MC3 at half the width and half the length (the same W/L, a quarter of the area):
  5.21 %. It stays over the row, doubles MC3's mismatch and breaks the common-centroid
  trio of the drawn N0 well, so it was not drawn.

The row stays in ``signoff/pending`` with 5.20 %. In the whole circuit, with IN3 open,
the two-input error at 30 nA on ff went from 5.99 % to 6.47 % (error_30n, final sign-off
run), against the plan review's estimate of +0.14 % from MC3's channel alone, and the static
error from 100 nA to 1 uA on ff from 1.90 % to 2.001 %.

The static error on ff, 2.001 % with the extracted core against the architecture's own
2 %, reads 1.977 % with the schematic core in the whole circuit (magnitude bench at ff,
one run each on this revision outside the sign-off). The same three changes to MC3, in the
whole circuit with the schematic core, give 1.948 % (gate 0.3 V above VDD, from a scratch
source that the chip does not have), 1.973 % (two fingers) and 1.939 % (a quarter of the
area), and 6.24, 6.40 and 6.30 % at 30 nA against 6.45 %. None was taken: the first needs
a supply above VDD, and the other two break the drawn N0 trio of six-finger devices for
at most 0.04 %.

Window bench with three inputs
------------------------------

The window3 bench first looked for the trips without reading devices. A bench current
sunk from ICMP (the net between the output mirror, the DAC and the comparator) was swept
in one DC sweep, and CMP's flips gave ICMP less IREF against each reference. On 72 tt
samples of the pair 1-3 at code 0 the sweep failed on 29: on about half at the first
operating point and on the rest at a trip, where the comparator's node crosses its dead
zone within 0.24 nA and Newton falls back to gmin stepping, which then failed. A slow
ramp of the same current in a transient failed with "timestep too small" at the trip on
two of three ramp rates, and a fast one read 0.35 % low from the comparator's lag. Once
every node had a starting guess (below), the DC sweep was tried a third time on the 28
samples that had failed: 11 still failed at a trip.

The bench therefore reads as the two-input window bench does, ICMP and IREF at their
cascodes by name in a short transient through a SEL_HI edge (``signoff/pending``,
bench_device_reads). Its operating point still failed: on 4 of 100 tt samples with the
stock gmin steps and on 7 others with steps of 100. Running a failed point again with
other steps in the same deck saved the figures, but the sign-off refuses a run whose log
holds an error line, so the retry could not stand. The bench now includes a guess for
every node outside the drawn core, the nominal operating point of its corner and case,
typed out by ``scripts/window_nodesets.py`` (``make nodesets``). On the same 100 samples
and the 11 that had failed, Newton converges from it without gmin stepping, the margins
agree with the earlier runs within 0.005 %, and a run takes 3 s instead of 6. The
two-input window bench includes its own guesses too.

To shorten CI we also tried reading the high margin at a second operating point with
SEL_HI high instead of through the transient. The guesses fit only the low state, so
that point needed gmin stepping on all 100 tt samples and the run took 6.3 s, twice the
transient's, so the transient stayed. A largest step of 5 us in the transient moved the
margins by 0.0002 % but no run time above the machine's own spread.

Benches
-------

* ngspice's ``continue`` inside an ``if`` in a nested ``foreach`` left both loops of the
  magnitude bench after the first 1.2 uA point, so the points above 1 uA are now counted
  by an ``if`` around the specified amplitudes.
* The dynamic bench first interpolated the static error from a DC sweep that ended one
  step short of the transient, which read 0 there and gave a false -1.89 % at 1 uA and
  30k rpm. The sweep now runs one step past the end. A 2 degree grid that missed the axis
  made the figure through an axis jagged by 0.09 %, so the grid is every whole degree.
  A largest step of a thousandth of the turn holds the peak within 0.005 % of one ten
  times finer.
* The model's output parser took only tags of letters and underscores, so the new tag
  loop_m0 was refused as missing. Tags may now hold digits after the first letter.
* In the scratch budget runs, the window bench's second operating point failed to converge
  on one sample out of 20 at tt, code 0, with only the core's mismatch on (and with only
  the DAC's on, with the new cells). With 100 samples it failed on about one in a hundred
  at the main corners and more often at the crossings, and ngspice then printed the high
  margin from stale vectors. The bench now reads the high reference through a SEL_HI edge
  in a short transient from the low operating point, and checks its readings. The
  testmode bench is a single transient from reset and reads at times in that run, so it
  has no second operating point to miss.
* The power-down bench first measured the wake with ngspice's ``meas ... when`` at both
  edges of the 1 % band. Where Iout never crossed the upper edge the measure found
  nothing and the run was refused, so the wake times now come from benches/measure.py over
  the same windows.
* The testmode3 bench's ``let pair = 100*(e1 > 0.5) + ...`` read ``>`` as an output
  redirect, which ngspice refused on every check while the figures came out right. The
  comparisons are written ``gt``.
* The view bench swaps the top in the fixture, and found no top once the fixture
  included the shared part (fixture_top.sp) that the three-input fixture also takes.
  It now writes the included fixtures into its copy before the swap.
* The first full sign-off with the third-channel fault failed that fault's build: the
  kit's PCell library writes each preprocessed module to a fixed name in TMPDIR and
  deletes it after loading, and the two layout faults built the core at once, so one
  build found the other's file gone. Each layout build now runs with a TMPDIR of its own.
* The testmode3 bench first stopped at 160 clock periods. At a 1 MHz tester clock the
  run from reset at 20 us needs 163 us, so DONE never came and the run was refused. The
  stop is now 20 us plus 150 clocks, seven clocks after DONE at any clock rate.
