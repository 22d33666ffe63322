* ditvecmag bias generator
*
* Junction areas come from the kit's sg13_lv subcircuit, which computes as, ad, ps and pd
* from w and ng when they are left at 0. Wire loads are estimated as about 100 to 200 um of
* Metal1/Metal2 per net at 0.1 fF/um.

.subckt bias VDD VSS PD VBN VBP VBCP VBCD VBCI VBCR PREN READY

* power-down input
XPI1 PDN PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPI2 PDN PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* PMOS mirror
* 4u/10u is the VBP unit, so XMP1 is the VBP diode and both branches carry 100 nA
XMP1 VBP VBP VDD VDD sg13_lv_pmos w=4u l=10u
XMP2 REF VBP VDD VDD sg13_lv_pmos w=4u l=10u

* NMOS pair, K = 4
* XMN1 is the 9u/10u unit. XMN2 is four unit fingers, and K = 4 keeps the
* resistor near 430 kOhm while ln(K) stays well above the pair offset.
XMN1 REF VBL VSS VSS sg13_lv_nmos w=9u l=10u
XMN2 D2 VBL SRC VSS sg13_lv_nmos w=36u l=10u ng=4

* drain switch of the pair
* Parked with VBP at VDD, XMN2 would leak 170 nA at full VDS on the fast, hot corner, so
* its drain is cut from VBP in power-down and falls to its source.
XMSN D2 PDN VBP VSS sg13_lv_nmos w=0.5u l=0.13u
XMSW D2 PD VBP VDD sg13_lv_pmos w=0.5u l=0.13u

* PTAT resistor
* 40 segments of 20.2 um at 0.5 um wide, trimmed for 100 nA at tt, 27 C, 1.2 V
XR1 SRC VSS VSS rppd w=0.5u l=20.2u b=39

* reference drain held near 0.6 V
* The unit NMOS loses about 20 % of its current from 0.6 V down to a diode's own 0.13 V
* (DIBL persists at L = 10 um), so XMN1 is not diode connected. The follower holds its
* drain near 0.6 V, and its 0.15u/30u channel sets that VGS near 0.48 V at the 80 nA
* drawn by the unit diode XMNK.
XMNF VDD REF VBL VSS sg13_lv_nmos w=0.15u l=30u
XMNK VBL VBL VSS VSS sg13_lv_nmos w=9u l=10u

* start-up
* XMSU is a 70 nA pull-up, off in power-down. XMSD overrides it once VBL comes up. At 9u/2u
* it sank no more than XMSU on the slow, cold corner at 1.32 V, where DET rose to 0.64 V
* and cleared READY, so it is four times that. While DET is high XMSI drives REF, which
* starts the loop. Running, XMSI sits at VGS = -0.6 V. Its drain is PDN rather than VDD,
* so in power-down it holds no voltage across its channel (at full VDS it leaks 12 nA on
* the fast, hot corner).
XMSU DET PD VDD VDD sg13_lv_pmos w=0.15u l=80u
XMSD DET VBL VSS VSS sg13_lv_nmos w=36u l=2u ng=4
XMSI PDN DET REF VSS sg13_lv_nmos w=1u l=1u

* cascode lines held low until the loop runs
* VBCP and VBCI start near VDD and one unit slews them down, so for several us M0's and the
* pin diode's cascodes are off and their diodes open, and Iout ran up to four times its
* value. While DET is high these pull the lines to VSS, which turns every cascode fully on
* and leaves plain diodes.
XMSP VBCP DET VSS VSS sg13_hv_nmos w=1u l=0.5u
XMSC VBCI DET VSS VSS sg13_hv_nmos w=1u l=0.5u

* hv unit line
* A VBP copy into a thick-oxide diode, so the lines built on VBN leak nothing at VGS = 0
* on the fast, hot corner.
XMV1 VBN VBP VDD VDD sg13_lv_pmos w=4u l=10u
XMV2 VBN VBN VSS VSS sg13_hv_nmos w=10u l=10u

* output cascode line, VDD minus one thick-oxide PMOS diode
* Its threshold spreads over the corners as the cascodes' VSG at 1.4 uA does, which an
* lv diode on the PTAT current did not. VDD - VBCP is 0.66 V on the slow, cold corner and
* 0.42 V on the fast, hot one, so the copies keep 0.2 V or more at 1.4 uA and IOUT keeps
* its compliance to VDD - 0.35 V.
XMP3 VBCP VBCP VDD VDD sg13_hv_pmos w=40u l=2u ng=4
XMN3 VBCP VBN VSS VSS sg13_hv_nmos w=10u l=10u

* pin cascode line, one narrow thick-oxide diode below VDD
* The pin mirror's output must sit nearer the diode's own level than the copies of M0
* do, so this line lies 0.09 V below VBCP on the slow, cold corner and 0.13 V below it on
* the fast, hot one (W/L 2 against 20). A VBCP-driven pin cascode cost -0.7 % at 1 uA on
* the slow corner.
XMP5 VBCI VBCI VDD VDD sg13_hv_pmos w=8u l=4u
XMN5 VBCI VBN VSS VSS sg13_hv_nmos w=10u l=10u

* cascode line on DC, VDD minus two PMOS diodes
* At 1.08 V on the slow, cold corner the two diodes take all but a few millivolts of the
* supply, so the sink leaves saturation and VBCD rests near VSS (64 mV), as wanted there.
XMD1 CD CD VDD VDD sg13_lv_pmos w=1u l=10u
XMD2 VBCD VBCD CD CD sg13_lv_pmos w=1u l=10u
XMN4 VBCD VBN VSS VSS sg13_hv_nmos w=10u l=10u

* return cascode line, a replica of Q
* Two PMOS diodes at a tenth of the loop device's W/L carry the unit, so QB sits where Q
* does near 1 uA of amplitude, and one finger of the return cascode above QB sets VBCR.
* The two sinks take the chain's unit and the finger's. On the typical corner VBCR comes
* within 70 mV of VDD and on the fast, hot one XMR4 is in triode. Q lies near or above the
* return diode there, so the cascode has little to hold.
XMR1 QA QA VDD VDD sg13_lv_pmos w=4.5u l=4.5u
XMR2 QB QB QA QA sg13_lv_pmos w=4.5u l=4.5u
XMR3 VBCR VBCR QB VSS sg13_hv_nmos w=2.5u l=0.5u
XMR4 VBCR VBP VDD VDD sg13_lv_pmos w=4u l=10u
XMR5 QB VBN VSS VSS sg13_hv_nmos w=10u l=10u
XMR6 QB VBN VSS VSS sg13_hv_nmos w=10u l=10u

* return cascode line held high until the loop runs
* The return diodes become plain ones, as the pin and M0 diodes do, and the input mirrors
* take PREN to precharge their return lines.
XDI1 PREN DET VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XDI2 PREN DET VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMSR VBCR PREN VDD VDD sg13_hv_pmos w=1u l=0.5u

* power-down park
* PMOS gate lines to VDD and NMOS gate lines to VSS, with thick-oxide switches, which leak
* picoamperes into the running lines. DET is held low through XKD, so the start-up cannot
* restart the loop against the park.
XKP VBP PDN VDD VDD sg13_hv_pmos w=1u l=0.5u
XKL VBL PD VSS VSS sg13_hv_nmos w=1u l=0.5u
* REF has no path of its own in power-down, and on the slow, cold corner it drifted to
* 0.55 V, where the follower XMNF drew 84 nA from VDD into the parked VBL.
XKF REF PD VSS VSS sg13_hv_nmos w=1u l=0.5u
XKD DET PD VSS VSS sg13_hv_nmos w=1u l=0.5u
XKN VBN PD VSS VSS sg13_hv_nmos w=1u l=0.5u
XKC VBCP PDN VDD VDD sg13_hv_pmos w=1u l=0.5u
XKI VBCI PDN VDD VDD sg13_hv_pmos w=1u l=0.5u
XKB VBCD PDN VDD VDD sg13_hv_pmos w=1u l=0.5u
XKR VBCR PD VSS VSS sg13_hv_nmos w=1u l=0.5u

* ready delay
* DLY charges from a quarter unit once the detector has fallen and PD is low, and either
* discharges it at once. XRI1 holds RDYN against a quarter unit until DLY comes within one
* PMOS threshold of VDD. That threshold is lowest where the unit current is highest, so
* the delay spreads far less over the corners than the PTAT unit does. It covers the channels'
* recovery after power-up or wake.
XDC DLY VBP VDD VDD sg13_lv_pmos w=1u l=10u
XDD DLY DET VSS VSS sg13_hv_nmos w=1u l=0.5u
XDP DLY PD VSS VSS sg13_hv_nmos w=1u l=0.5u
XCD DLY VSS cap_cmim w=18u l=18u
XRI1 RDYN DLY VDD VDD sg13_lv_pmos w=2u l=0.13u
XRI2 RDYN VBN VSS VSS sg13_hv_nmos w=2.5u l=10u
XRI3 READY RDYN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRI4 READY RDYN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* wire loads
CREF REF VSS 15f
CSRC SRC VSS 20f
CDET DET VSS 5f
CCD CD VSS 5f
CQB QB VSS 5f
CDLY DLY VSS 5f

.ends bias
