* ditvecmag input mirror, one per channel
*
* Junction areas come from the kits' subcircuits, and wire loads are estimated as about
* 100 um of Metal1/Metal2 per net at 0.1 fF/um.

.subckt inmirror VDD VSS VBCI VBCR IN Q PD PREN

* PMOS mirror at the pin
* 196 um2 a device. W/L = 1 keeps the diode near 6 UT at 21 nA on the fast, hot corner,
* where W/L = 8 left 3.6 UT and a 2.4 % copy error, and puts the pin 0.58 V below VDD at
* 1.4 uA on the slow, cold corner. Against W/L = 2 it takes 0.1 % off the error on the
* fast, hot corner and a little off the window's sigma, for 0.7 us more settling there.
XMPD AD IN VDD VDD sg13_lv_pmos w=14u l=14u ng=2
XMPO A  IN VDD VDD sg13_lv_pmos w=14u l=14u ng=2

* cascodes on VBCI, gates referred to VDD
* The diode has a cascode equal to its copy's, with the diode connection taken at the pin
* above it, so AD sits at A's level. Where the pin lies above A (low current on the fast,
* hot corner) XMPCD is in triode and the diode is a plain one, as before. The devices are
* short because the triode cascode's gate drew 25 pA from each side at 10u/1u (+0.23 % at
* 30 nA on that corner). Own wells on AD and A.
XMPCD IN VBCI AD AD sg13_lv_pmos w=2.5u l=0.25u ng=1
XMPC  R  VBCI A  A  sg13_lv_pmos w=2.5u l=0.25u ng=1

* thick-oxide return
* The output at Q is a single device because two loop VSG leave only 0.19 V there at
* 1.4 uA on the slow, cold corner. The return line sets the settling time, so W/L = 20
* was not worth its 3 us more on the fast, hot corner.
XMND QD R VSS VSS sg13_hv_nmos w=150u l=10u ng=15
XMNO Q  R VSS VSS sg13_hv_nmos w=150u l=10u ng=15

* return diode's cascode on VBCR
* It holds QD at Q's level on the slow, cold corner (within 60 mV from 300 nA to 1.4 uA),
* and the diode connection is taken above it, so R stays the one slow node. Where Q lies
* above R (low current, and the fast, hot corner) it is in triode and the diode is a plain
* one. Short, because in triode its channel loads R (80u/1u cost 1.2 us of settling).
XMNC R VBCR QD VSS sg13_hv_nmos w=20u l=0.5u ng=8

* power-down
* The pin diode stays a plain diode and carries the channel's own current, so the pin
* keeps its level and the encoder's sink its compliance, while VBCI at VDD cuts the copy.
* The return line is parked at VSS.
XPI1 PDN PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPI2 PDN PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPB IN PDN AD AD sg13_lv_pmos w=2u l=0.13u
XKR R PD VSS VSS sg13_hv_nmos w=1u l=0.5u

* return line precharge while the start-up detector is high
* A current-limited pull-up lifts R above any channel's level, so every channel comes down
* to its current through the return diode's own conduction, which is fast, and an idle one
* decays as 1/t. The outputs are held off until READY meanwhile. Thick-oxide, because the
* lv device (0.5u/2u) leaked about 40 pA into R on the fast, hot corner, 0.24 % at 30 nA.
XPR R PREN VDD VDD sg13_hv_pmos w=0.5u l=0.5u

* wire loads
CIN IN 0 10f
CA A 0 5f
CAD AD 0 5f
CR R 0 10f
CQD QD 0 5f

.ends inmirror
