* ditvecmag translinear core
*
* Junction areas come from the kit's sg13_lv subcircuit, which computes as, ad, ps and pd
* from w and ng when they are left at 0. Wire loads are estimated as about 150 um of
* Metal1/Metal2 per net across the common-centroid array, at 0.1 fF/um.

.subckt tlcore VDD Q1 Q2 DC

* VDD well: MB1, M0, MB2
* W/L = 8 at 72 um2. W/L = 20 left a diode at 21 nA only 2.6 UT on the fast, hot corner,
* and W/L = 4 pushed 1.4 uA into moderate inversion. Fingers stay at 8 um because the
* kit's model goes wrong on single fingers wider than about 15 um.
XMB1 P1 P1 VDD VDD sg13_lv_pmos w=24u l=3u ng=3
XM0  N0 N0 VDD VDD sg13_lv_pmos w=24u l=3u ng=3
XMB2 P2 P2 VDD VDD sg13_lv_pmos w=24u l=3u ng=3

* wells on P1 and P2
XMA1 Q1 Q1 P1 P1 sg13_lv_pmos w=24u l=3u ng=3
XMA2 Q2 Q2 P2 P2 sg13_lv_pmos w=24u l=3u ng=3

* N0 well: MC1, MC2
XMC1 DC Q1 N0 N0 sg13_lv_pmos w=24u l=3u ng=3
XMC2 DC Q2 N0 N0 sg13_lv_pmos w=24u l=3u ng=3

* wire loads
CP1 P1 0 15f
CP2 P2 0 15f
CQ1 Q1 0 15f
CQ2 Q2 0 15f
CN0 N0 0 15f
CDC DC 0 15f

.ends tlcore
