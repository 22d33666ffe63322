* ditvecmag output mirror
*
* Junction areas come from the kit's subcircuit, and wire loads are estimated as about
* 100 um of Metal1/Metal2 per net at 0.1 fF/um.

.subckt outmirror VDD VSS VBCP VBCD DC O1 O2 O3 IOUT IOUT_PAD ICMP N0 DM0 PD READY CMP_EN

* cascode on DC
* VBCD sits two PMOS diodes below VDD, so the drain of MC1 and MC2 follows N0 over the
* supply range. On the slow, cold corner VBCD rests on VSS and only this device's VSG
* holds DC up, so it is wide and short (W/L 160) to give MC as much VSD as it can.
* Own well on DC.
XMCD VSS VBCD DC DC sg13_lv_pmos w=80u l=0.5u ng=8

* cascodes on M0 and its copies
* Wide, so that their VSG at 1.4 uA on the fast, hot corner leaves the copies saturated
* under the fixed VBCP. Each sits in its own well on its source. M0's own cascode closes
* its diode at N0, so M0 sits at the copies' VSD wherever that is below its VSG (high
* current, slow and cold), and is a plain diode where the cascode runs out of VSD.
XMC0 N0       VBCP DM0 DM0 sg13_lv_pmos w=40u l=1u ng=4
XMCA JA VBCP O1 O1 sg13_lv_pmos w=40u l=1u ng=4
XMCB JB VBCP O2 O2 sg13_lv_pmos w=40u l=1u ng=4
XMCC JC VBCP O3 O3 sg13_lv_pmos w=40u l=1u ng=4

* output steering after the cascodes, by READY
* Until READY the copies conduct into thick-oxide dumps to VSS, so their drains and the
* cascode gates never move and no stored charge reaches the outputs at READY. The dumps
* leak picoamperes when off. Each output passes a transmission gate, because IOUT may sit
* anywhere from 0 to VDD - 0.35 V. Swapping the cascode gates instead pushed a 60 % spike
* into IOUT through the gate capacitance.
* The gates are small, because the NMOS's gate current at VGS = VDD flows into the output
* (at 2u/0.13u it added 0.6 nA to IOUT on the fast, hot corner, 2 % at 30 nA), and in
* power-down the open gate sees the output's voltage across it. The dumps stay on in
* power-down, because the parked copies still leak about 1 nA on that corner.
XRI1 RDYN READY VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRI2 RDYN READY VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSAP IOUT RDYN JA VDD sg13_lv_pmos w=0.5u l=0.13u
XSAN IOUT READY JA VSS sg13_lv_nmos w=0.15u l=0.13u
XSBP IOUT_PAD RDYN JB VDD sg13_lv_pmos w=0.5u l=0.13u
XSBN IOUT_PAD READY JB VSS sg13_lv_nmos w=0.15u l=0.13u
XDA JA RDYN VSS VSS sg13_hv_nmos w=2u l=0.5u
XDB JB RDYN VSS VSS sg13_hv_nmos w=2u l=0.5u

* ICMP only while the comparator is enabled
* The disabled comparator lets ICMP rise near VDD. Switched there, XMCC would enter triode
* and its gate charge would kick VBCP, M0's cascode line, so this copy stays on its dump.
XCE1 CMPN CMP_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCE2 CMPN READY VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCE3 CMPN CMP_EN CX VSS sg13_lv_nmos w=0.3u l=0.13u
XCE4 CX READY VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCE5 CMPON CMPN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCE6 CMPON CMPN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSCP ICMP CMPN JC VDD sg13_lv_pmos w=0.5u l=0.13u
XSCN ICMP CMPON JC VSS sg13_lv_nmos w=0.15u l=0.13u
XDCM JC CMPN VSS VSS sg13_hv_nmos w=2u l=0.5u

* power-down park of M0's diode line
* Thick-oxide, because an off lv switch would leak nanoamperes into N0 on the fast, hot
* corner, where M0 carries 30 nA at the bottom of the range.
XPI1 PDN PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPI2 PDN PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XKN0 N0 PDN VDD VDD sg13_hv_pmos w=1u l=0.5u

* wire loads
CDM0 DM0 0 5f
CO1 O1 0 5f
CO2 O2 0 5f
CO3 O3 0 5f
CJA JA 0 3f
CJB JB 0 3f
CJC JC 0 3f

.ends outmirror
