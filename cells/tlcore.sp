* ditvecmag translinear core
*
* Every device is four 9u/4.5u fingers. Junction areas come from the kit's sg13_lv
* subcircuit, and wire loads are estimated as about 150 um of Metal1/Metal2 per net
* across the common-centroid array, at 0.1 fF/um.

.subckt tlcore VDD Q1 Q2 DC O1 O2 O3

* VDD well: MB1, MB2, M0 and its copies
* 162 um2 a device holds the core's sigma near 0.45 % at 45 degrees. W/L = 8 keeps a
* diode at 21 nA above 3.5 UT on the fast, hot corner, while 1.4 uA on the slow, cold
* corner reaches IC near 1. Fingers stay under 10 um for the kit's model.
XMB1 P1 P1 VDD VDD sg13_lv_pmos w=36u l=4.5u ng=4
XMB2 P2 P2 VDD VDD sg13_lv_pmos w=36u l=4.5u ng=4
XM0  N0 N0 VDD VDD sg13_lv_pmos w=36u l=4.5u ng=4
XMO1 O1 N0 VDD VDD sg13_lv_pmos w=36u l=4.5u ng=4
XMO2 O2 N0 VDD VDD sg13_lv_pmos w=36u l=4.5u ng=4
XMO3 O3 N0 VDD VDD sg13_lv_pmos w=36u l=4.5u ng=4

* wells on P1 and P2
XMA1 Q1 Q1 P1 P1 sg13_lv_pmos w=36u l=4.5u ng=4
XMA2 Q2 Q2 P2 P2 sg13_lv_pmos w=36u l=4.5u ng=4

* N0 well: MC1, MC2
XMC1 DC Q1 N0 N0 sg13_lv_pmos w=36u l=4.5u ng=4
XMC2 DC Q2 N0 N0 sg13_lv_pmos w=36u l=4.5u ng=4

.ends tlcore
