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
