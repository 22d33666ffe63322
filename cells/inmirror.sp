* ditvecmag input mirror, one per channel
*
* Junction areas come from the kits' subcircuits, and wire loads are estimated as about
* 100 um of Metal1/Metal2 per net at 0.1 fF/um.

.subckt inmirror VDD VSS VBCI IN Q

* PMOS mirror at the pin
* 200 um2 a device. W/L = 2 keeps the diode above 5 UT at 21 nA on the fast, hot corner,
* where W/L = 8 left 3.6 UT and a 2.4 % copy error, and the pin 0.52 V below VDD at
* 1.4 uA on the slow, cold corner. L = 10 um for a low drain dependence.
XMPD IN IN VDD VDD sg13_lv_pmos w=20u l=10u ng=2
XMPO A  IN VDD VDD sg13_lv_pmos w=20u l=10u ng=2

* output cascode, gate referred to VDD
* From 30 nA to 1 uA at the three corners it holds the output's drain 0.30 to 0.44 V below VDD,
* where the diode sits 0.16 to 0.48 V below it. Own well on A.
XMPC R VBCI A A sg13_lv_pmos w=10u l=1u ng=1

* thick-oxide return
* The output at Q is a single device because two loop VSG leave only 0.19 V there at
* 1.4 uA on the slow, cold corner. There the output loses -0.83 % at 1 uA with W/L = 15
* (-1.0 % at 10), and L = 10 um keeps the drain dependence low across the 0.4 to 0.8 V
* between Q and the diode. The return line sets the settling time, so W/L = 20 (-0.74 %)
* was not worth its 3 us more on the fast, hot corner.
XMND R R VSS VSS sg13_hv_nmos w=150u l=10u ng=15
XMNO Q R VSS VSS sg13_hv_nmos w=150u l=10u ng=15

* wire loads
CIN IN 0 10f
CA A 0 5f
CR R 0 10f

.ends inmirror
