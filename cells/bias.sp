* ditvecmag bias generator
*
* Junction areas come from the kit's sg13_lv subcircuit, which computes as, ad, ps and pd
* from w and ng when they are left at 0. Wire loads are estimated as about 100 to 200 um of
* Metal1/Metal2 per net at 0.1 fF/um.

.subckt bias VDD VSS VBN VBP VBCP

* PMOS mirror
* 4u/10u is the VBP unit, so XMP1 is the VBP diode and both branches carry 100 nA
XMP1 VBP VBP VDD VDD sg13_lv_pmos w=4u l=10u
XMP2 REF VBP VDD VDD sg13_lv_pmos w=4u l=10u

* NMOS pair, K = 4
* XMN1 is the 9u/10u unit and sets VBN. XMN2 is four unit fingers, and K = 4 keeps the
* resistor near 430 kOhm while ln(K) stays well above the pair offset.
XMN1 REF VBN VSS VSS sg13_lv_nmos w=9u l=10u
XMN2 VBP VBN SRC VSS sg13_lv_nmos w=36u l=10u ng=4

* PTAT resistor
* 40 segments of 20.2 um at 0.5 um wide, trimmed for 100 nA at tt, 27 C, 1.2 V
XR1 SRC VSS VSS rppd w=0.5u l=20.2u b=39

* VBN follower
* The unit NMOS loses about 20 % of its current from 0.6 V down to a diode's own 0.13 V
* (DIBL persists at L = 10 um), so XMN1 is not diode connected. The follower holds its
* drain near 0.6 V, the middle of the range the sinks work at. Its 0.15u/30u channel sets
* that VGS near 0.48 V at the 80 nA drawn by the unit diode XMNK.
XMNF VDD REF VBN VSS sg13_lv_nmos w=0.15u l=30u
XMNK VBN VBN VSS VSS sg13_lv_nmos w=9u l=10u

* start-up
* XMSU is an always-on 70 nA pull-up. XMSD has five times the unit W/L and overrides it
* once VBN comes up. While DET is high XMSI drives REF, which starts the loop. Running,
* XMSI sits at VGS = -0.6 V and its leakage is below 1 fA.
XMSU DET VSS VDD VDD sg13_lv_pmos w=0.15u l=80u
XMSD DET VBN VSS VSS sg13_lv_nmos w=9u l=2u
XMSI VDD DET REF VSS sg13_lv_nmos w=1u l=1u

* cascode bias, VDD minus two PMOS diodes
* Each diode sits in its own well. The 0.5u/12u size gives about 0.53 V per diode at the
* 80 nA the sink draws with its drain this low, so VBCP lands near 0.15 V at tt.
XMC1 CAS CAS VDD VDD sg13_lv_pmos w=1.5u l=12u
XMC2 VBCP VBCP CAS CAS sg13_lv_pmos w=1.5u l=12u
XMC3 VBCP VBN VSS VSS sg13_lv_nmos w=9u l=10u

* wire loads
CREF REF VSS 15f
CSRC SRC VSS 20f
CDET DET VSS 5f
CCAS CAS VSS 5f

.ends bias
