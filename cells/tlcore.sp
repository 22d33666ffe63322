* ditvecmag translinear core
*
* Every device is six 7.5u/4.5u fingers, an even count for the common centroid.
* Junction areas come from the kit's sg13_lv subcircuit. The drawn core's extracted
* capacitance replaces wire loads here.

.subckt tlcore VDD Q1 Q2 Q3 DC O1 O2 O3 N0 DM0

* VDD well: MB1 to MB3, M0 and its copies
* 202 um2 a device holds the core's sigma near 0.4 % at 45 degrees. W/L = 10 trades
* the two corners: a diode at 21 nA on the fast, hot corner stays near 3.4 UT (+6 % at
* 30 nA), and 1.4 uA on the slow, cold corner stays in moderate inversion (-1.5 % at
* 1 uA). Fingers stay under 10 um for the kit's model.
XMB1 P1 P1 VDD VDD sg13_lv_pmos w=45u l=4.5u ng=6
XMB2 P2 P2 VDD VDD sg13_lv_pmos w=45u l=4.5u ng=6
XMB3 P3 P3 VDD VDD sg13_lv_pmos w=45u l=4.5u ng=6
* M0's drain DM0 leaves the core for a cascode equal to the copies' own, so M0 and its
* copies see the same VSD.
XM0  DM0 N0 VDD VDD sg13_lv_pmos w=45u l=4.5u ng=6
XMO1 O1 N0 VDD VDD sg13_lv_pmos w=45u l=4.5u ng=6
XMO2 O2 N0 VDD VDD sg13_lv_pmos w=45u l=4.5u ng=6
XMO3 O3 N0 VDD VDD sg13_lv_pmos w=45u l=4.5u ng=6

* wells on P1 to P3
XMA1 Q1 Q1 P1 P1 sg13_lv_pmos w=45u l=4.5u ng=6
XMA2 Q2 Q2 P2 P2 sg13_lv_pmos w=45u l=4.5u ng=6
XMA3 Q3 Q3 P3 P3 sg13_lv_pmos w=45u l=4.5u ng=6

* N0 well: MC1 to MC3
* An idle third channel (IN3 open or tied to VDD) lifts Q3 towards VDD, which holds MC3
* off with its gate above its source.
XMC1 DC Q1 N0 N0 sg13_lv_pmos w=45u l=4.5u ng=6
XMC2 DC Q2 N0 N0 sg13_lv_pmos w=45u l=4.5u ng=6
XMC3 DC Q3 N0 N0 sg13_lv_pmos w=45u l=4.5u ng=6

.ends tlcore
