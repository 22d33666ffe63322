* ditvecmag input mirror, one per channel
*
* Junction areas come from the kits' subcircuits, and wire loads are estimated as about
* 100 um of Metal1/Metal2 per net at 0.1 fF/um.

.subckt inmirror VDD VSS VBCP IN Q

* PMOS mirror at the pin
* 200 um2 a device. W/L = 2 keeps the diode above 5 UT at 21 nA on the fast, hot corner,
* where W/L = 8 left 3.6 UT and a 2.4 % copy error, and the pin 0.52 V below VDD at
* 1.4 uA on the slow, cold corner. L = 10 um for a low drain dependence.
XMPD IN IN VDD VDD sg13_lv_pmos w=20u l=10u ng=2
XMPO A  IN VDD VDD sg13_lv_pmos w=20u l=10u ng=2

* output cascode, gate referred to VDD
* It holds the output's drain 0.2 to 0.4 V below VDD, close to the diode's own level and
* independent of the supply. Own well on A.
XMPC R VBCP A A sg13_lv_pmos w=40u l=1u ng=4

* thick-oxide return
* The output at Q is a single device because two loop VSG leave only 0.19 V there at
* 1.4 uA on the slow, cold corner, and W/L = 10 keeps its VDSsat near 0.1 V. L = 10 um
* gives an Early voltage near 100 V across the 0.5 to 0.8 V between Q and the diode.
XMND R R VSS VSS sg13_hv_nmos w=100u l=10u ng=10
XMNO Q R VSS VSS sg13_hv_nmos w=100u l=10u ng=10

* wire loads
CIN IN 0 10f
CA A 0 5f
CR R 0 10f

.ends inmirror
