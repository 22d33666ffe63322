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
Xb9 VDD VSS SEL_HI SEL_N testdac_inv
Xb10 VDD VSS SEL_N HI_SEL testdac_inv

* branch enables
Xa1 VDD VSS E1 E2 TM testdac_and2
Xa2 VDD VSS TM HI_SEL HI testdac_and2
Xa3 VDD VSS E1 B0 S1B1 testdac_and2
Xa4 VDD VSS E1 B1 S1B2 testdac_and2
Xa5 VDD VSS E2 B0 S2B1 testdac_and2
Xa6 VDD VSS E2 B1 S2B2 testdac_and2
Xa7 VDD VSS TM B0 SRB1 testdac_and2
Xa8 VDD VSS TM B1 SRB2 testdac_and2

* gate line, grounded unless an enable is high
* Grounding it, not just opening it, keeps every unit at VGS = 0 in normal mode so that no
* sink leaks into a pin on the fast, hot corner.
XgAny VDD VSS EN1N EN2N ANY testdac_nand2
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

* copy of the test current for the reference
Xr1a VDD VSS GATE CAS TM PR testdac_unit
Xr1b VDD VSS GATE CAS SRB1 PR testdac_unit
Xr1c VDD VSS GATE CAS SRB1 PR testdac_unit
Xr1d VDD VSS GATE CAS SRB2 PR testdac_unit
Xr1e VDD VSS GATE CAS SRB2 PR testdac_unit
Xr1f VDD VSS GATE CAS SRB2 PR testdac_unit
Xr1g VDD VSS GATE CAS SRB2 PR testdac_unit

* PMOS copy, L = 20 um so that the 0.4 V between its drains costs under 0.2 %
XrPD PR PR VDD VDD sg13_lv_pmos w=10u l=20u ng=2
XrPO RX PR VDD VDD sg13_lv_pmos w=10u l=20u ng=2

* window ratio from equal cells: 23 in, 31 for 1.35 (1.348) and 3 more for 1.48 (1.478)
* The kit's NMOS current density moves by a third between 4.5 and 13 um of finger
* width, so the ratio is counted in identical cells rather than drawn in W.
Xin16 RX RX RY RY VSS testdac_cells16
Xin4  RX RX RY RY VSS testdac_cells4
Xin2  RX RX RY RY VSS testdac_cells2
Xin1  RX RX RY RY VSS testdac_cells1
Xlo16 RA RX RY AY VSS testdac_cells16
Xlo8  RA RX RY AY VSS testdac_cells8
Xlo4  RA RX RY AY VSS testdac_cells4
Xlo2  RA RX RY AY VSS testdac_cells2
Xlo1  RA RX RY AY VSS testdac_cells1
Xhi2  RB RX RY BY VSS testdac_cells2
Xhi1  RB RX RY BY VSS testdac_cells1

* reference switches
XsA1 RAM TM RA VSS sg13_lv_nmos w=1u l=0.13u
XsA2 IREF TM RAM VSS sg13_lv_nmos w=1u l=0.13u
XsAP RAM TM VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XsB1 RBM HI RB VSS sg13_lv_nmos w=1u l=0.13u
XsB2 IREF HI RBM VSS sg13_lv_nmos w=1u l=0.13u
XsBP RBM HI VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* wire loads
CGATE GATE 0 40f
CCAS CAS 0 40f
CIN1 IN1 0 10f
CIN2 IN2 0 10f
CIREF IREF 0 10f
CPR PR 0 10f
CRX RX 0 20f
CRY RY 0 20f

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

* ratio cell: bottom and cascode, with the gates and the middle node shared across a
* group so that every cell runs at the same VGS and VDS
* 1u/20u keeps a cell's leakage at VGS = 0 near 1 nA on the fast, hot corner.
.subckt testdac_cells1 D CAS GATE MID VSS
XMB MID GATE VSS VSS sg13_lv_nmos w=1u l=20u
XMC D CAS MID VSS sg13_lv_nmos w=1u l=2u
.ends testdac_cells1

.subckt testdac_cells2 D CAS GATE MID VSS
X1 D CAS GATE MID VSS testdac_cells1
X2 D CAS GATE MID VSS testdac_cells1
.ends testdac_cells2

.subckt testdac_cells4 D CAS GATE MID VSS
X1 D CAS GATE MID VSS testdac_cells2
X2 D CAS GATE MID VSS testdac_cells2
.ends testdac_cells4

.subckt testdac_cells8 D CAS GATE MID VSS
X1 D CAS GATE MID VSS testdac_cells4
X2 D CAS GATE MID VSS testdac_cells4
.ends testdac_cells8

.subckt testdac_cells16 D CAS GATE MID VSS
X1 D CAS GATE MID VSS testdac_cells8
X2 D CAS GATE MID VSS testdac_cells8
.ends testdac_cells16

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
