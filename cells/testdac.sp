* ditvecmag test DAC and window reference
*
* Junction areas come from the kit's sg13_lv subcircuit, which computes as, ad, ps and pd
* from w and ng when they are left at 0. Wire loads are estimated as about 400 um of
* Metal1/Metal2 on the shared gate lines and 100 um on each output, at 0.1 fF/um.

.subckt testdac VDD VSS VBN EN1 EN2 D0 D1 SEL_HI IN1 IN2 IREF

* input buffers
Xb1 VDD VSS EN1 EN1N testdac_inv
Xb2 VDD VSS EN1N E1 testdac_inv
Xb3 VDD VSS EN2 EN2N testdac_inv
Xb4 VDD VSS EN2N E2 testdac_inv
Xb5 VDD VSS D0 D0N testdac_inv
Xb6 VDD VSS D0N B0 testdac_inv
Xb7 VDD VSS D1 D1N testdac_inv
Xb8 VDD VSS D1N B1 testdac_inv
Xb9 VDD VSS SEL_HI LO_SEL testdac_inv
Xb10 VDD VSS LO_SEL HI_SEL testdac_inv

* branch enables
Xa1 VDD VSS E1 E2 TM testdac_and2
Xa2 VDD VSS TM LO_SEL LO testdac_and2
Xa3 VDD VSS TM HI_SEL HI testdac_and2
Xa4 VDD VSS E1 B0 S1B1 testdac_and2
Xa5 VDD VSS E1 B1 S1B2 testdac_and2
Xa6 VDD VSS E2 B0 S2B1 testdac_and2
Xa7 VDD VSS E2 B1 S2B2 testdac_and2
Xa8 VDD VSS LO B0 SLB1 testdac_and2
Xa9 VDD VSS LO B1 SLB2 testdac_and2
Xa10 VDD VSS HI B0 SHB1 testdac_and2
Xa11 VDD VSS HI B1 SHB2 testdac_and2

* gate line, grounded unless an enable is high
* Grounding it, not just opening it, keeps every unit at VGS = 0 in normal mode so that no
* sink leaks into a pin on the fast, hot corner.
XnorE VDD VSS EN1N EN2N ANY testdac_nand2
XgPass VBN ANY GATE VSS sg13_lv_nmos w=1u l=0.13u
XgGnd GATE ONE_OFF VSS VSS sg13_lv_nmos w=1u l=0.13u
XgInv VDD VSS ANY ONE_OFF testdac_inv

* cascode bias, one unit VGS plus one cascode VGS
XcP1 PA PA VDD VDD sg13_lv_pmos w=2u l=10u
XcN1 PA GATE VSS VSS sg13_lv_nmos w=9u l=10u
XcP2 CAS PA VDD VDD sg13_lv_pmos w=2u l=10u
XcN2 CAS CAS CX VSS sg13_lv_nmos w=4u l=1u
XcN3 CX CX VSS VSS sg13_lv_nmos w=9u l=10u

* test current into IN1: 1 + 2 + 4 units
Xi1a VDD VSS GATE CAS E1 IN1 testdac_unit
Xi1b VDD VSS GATE CAS S1B1 IN1 testdac_unit
Xi1c VDD VSS GATE CAS S1B1 IN1 testdac_unit
Xi1d VDD VSS GATE CAS S1B2 IN1 testdac_unit
Xi1e VDD VSS GATE CAS S1B2 IN1 testdac_unit
Xi1f VDD VSS GATE CAS S1B2 IN1 testdac_unit
Xi1g VDD VSS GATE CAS S1B2 IN1 testdac_unit

* test current into IN2
Xi2a VDD VSS GATE CAS E2 IN2 testdac_unit
Xi2b VDD VSS GATE CAS S2B1 IN2 testdac_unit
Xi2c VDD VSS GATE CAS S2B1 IN2 testdac_unit
Xi2d VDD VSS GATE CAS S2B2 IN2 testdac_unit
Xi2e VDD VSS GATE CAS S2B2 IN2 testdac_unit
Xi2f VDD VSS GATE CAS S2B2 IN2 testdac_unit
Xi2g VDD VSS GATE CAS S2B2 IN2 testdac_unit

* low reference, 1.35 units each
* Same L and cascode bias as the units, with W scaled, so the ratio holds whatever the
* drain-induced shift of the sinks.
Xrla VDD VSS GATE CAS LO IREF testdac_unit w=12.15u wc=5.4u
Xrlb VDD VSS GATE CAS SLB1 IREF testdac_unit w=12.15u wc=5.4u
Xrlc VDD VSS GATE CAS SLB1 IREF testdac_unit w=12.15u wc=5.4u
Xrld VDD VSS GATE CAS SLB2 IREF testdac_unit w=12.15u wc=5.4u
Xrle VDD VSS GATE CAS SLB2 IREF testdac_unit w=12.15u wc=5.4u
Xrlf VDD VSS GATE CAS SLB2 IREF testdac_unit w=12.15u wc=5.4u
Xrlg VDD VSS GATE CAS SLB2 IREF testdac_unit w=12.15u wc=5.4u

* high reference, 1.48 units each
Xrha VDD VSS GATE CAS HI IREF testdac_unit w=13.32u wc=5.92u
Xrhb VDD VSS GATE CAS SHB1 IREF testdac_unit w=13.32u wc=5.92u
Xrhc VDD VSS GATE CAS SHB1 IREF testdac_unit w=13.32u wc=5.92u
Xrhd VDD VSS GATE CAS SHB2 IREF testdac_unit w=13.32u wc=5.92u
Xrhe VDD VSS GATE CAS SHB2 IREF testdac_unit w=13.32u wc=5.92u
Xrhf VDD VSS GATE CAS SHB2 IREF testdac_unit w=13.32u wc=5.92u
Xrhg VDD VSS GATE CAS SHB2 IREF testdac_unit w=13.32u wc=5.92u

* wire loads
CGATE GATE 0 40f
CCAS CAS 0 40f
CIN1 IN1 0 10f
CIN2 IN2 0 10f
CIREF IREF 0 10f

.ends testdac

* unit sink, cascode and T-switch
* 90 um2 per unit for matching. When off, the middle node of the switch is pulled to VDD,
* so the switch at the pin sees a negative VGS and leaks nothing.
.subckt testdac_unit VDD VSS GATE CAS ON OUT w=9u wc=4u
XMU S GATE VSS VSS sg13_lv_nmos w={w} l=10u
XMC D CAS S VSS sg13_lv_nmos w={wc} l=1u
XS1 M ON D VSS sg13_lv_nmos w=1u l=0.13u
XS2 OUT ON M VSS sg13_lv_nmos w=1u l=0.13u
XSP M ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends testdac_unit

.subckt testdac_inv VDD VSS A Y
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends testdac_inv

.subckt testdac_nand2 VDD VSS A B Y
XPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA Y A NX VSS sg13_lv_nmos w=1u l=0.13u
XNB NX B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends testdac_nand2

.subckt testdac_and2 VDD VSS A B Y
XN VDD VSS A B YN testdac_nand2
XI VDD VSS YN Y testdac_inv
.ends testdac_and2
