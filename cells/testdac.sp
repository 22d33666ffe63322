* ditvecmag test DAC and window reference
*
* Junction areas come from the kits' subcircuits, and wire loads are estimated as about
* 400 um of Metal1/Metal2 on the shared lines and 100 um on each output, at 0.1 fF/um.

.subckt testdac VDD VSS VBN EN1 EN2 EN3 D0 D1 SEL_HI IN1 IN2 IN3 IREF PD

* input buffers
Xb1 VDD VSS EN1 EN1N testdac_inv
Xb2 VDD VSS EN1N E1 testdac_inv
Xb3 VDD VSS EN2 EN2N testdac_inv
Xb4 VDD VSS EN2N E2 testdac_inv
Xb11 VDD VSS EN3 EN3N testdac_inv
Xb12 VDD VSS EN3N E3 testdac_inv
Xb5 VDD VSS D0 B0N testdac_inv
Xb6 VDD VSS B0N B0 testdac_inv
Xb7 VDD VSS D1 B1N testdac_inv
Xb8 VDD VSS B1N B1 testdac_inv
Xb9 VDD VSS SEL_HI HIN testdac_inv
Xb10 VDD VSS HIN HI testdac_inv

* test mode on exactly two enables
* With all three high Iout would be sqrt(3) times Itest, above the high reference, and a
* lone enable must steer nothing, so every other pattern keeps the groups and the
* reference off.
Xp1 VDD VSS E1 E2 EN3N P12N testdac_nand3
Xp2 VDD VSS E1 EN2N E3 P13N testdac_nand3
Xp3 VDD VSS EN1N E2 E3 P23N testdac_nand3
Xt1 VDD VSS P12N P13N P23N TM testdac_nand3
Xt2 VDD VSS TM TMN testdac_inv

* channel group selects, active low
* Group A serves IN1, and IN3 for the pair 2-3; group B serves IN2, and IN3 for the pair
* 1-3. A group steers its current to a pin or to VDD while test mode is on, so a code
* change moves no unit off its operating point and the gate line stays quiet.
Xs1 VDD VSS TM B0 E1 A1B0N testdac_nand3
Xs2 VDD VSS TM B0 EN1N A3B0N testdac_nand3
Xs3 VDD VSS TM B0N SAD0N testdac_nand2
Xs4 VDD VSS TM B1 E1 A1B1N testdac_nand3
Xs5 VDD VSS TM B1 EN1N A3B1N testdac_nand3
Xs6 VDD VSS TM B1N SAD1N testdac_nand2
Xs7 VDD VSS TM E1 A1N testdac_nand2
Xs8 VDD VSS TM EN1N A3N testdac_nand2
Xs21 VDD VSS TM B0 E2 B2B0N testdac_nand3
Xs22 VDD VSS TM B0 EN2N B3B0N testdac_nand3
Xs24 VDD VSS TM B1 E2 B2B1N testdac_nand3
Xs25 VDD VSS TM B1 EN2N B3B1N testdac_nand3
Xs27 VDD VSS TM E2 B2N testdac_nand2
Xs28 VDD VSS TM EN2N B3N testdac_nand2

* reference selects
Xs9 VDD VSS TM B0 SRB0N testdac_nand2
Xs10 VDD VSS TM B0N SRD0N testdac_nand2
Xs11 VDD VSS TM B1 SRB1N testdac_nand2
Xs12 VDD VSS TM B1N SRD1N testdac_nand2
Xh1 VDD VSS HI B0 HB0N testdac_nand2
Xh2 VDD VSS HB0N HB0 testdac_inv
Xh3 VDD VSS HI B1 HB1N testdac_nand2
Xh4 VDD VSS HB1N HB1 testdac_inv
Xs13 VDD VSS TM HI SH0N testdac_nand2
Xs14 VDD VSS TM HIN SHD0N testdac_nand2
Xs15 VDD VSS TM HB0 SH1N testdac_nand2
Xs16 VDD VSS TM HB0N SHD1N testdac_nand2
Xs17 VDD VSS TM HB1 SH2N testdac_nand2
Xs18 VDD VSS TM HB1N SHD2N testdac_nand2

* local PMOS line from VBN
XmN PL VBN VSS VSS sg13_hv_nmos w=10u l=10u
XmPL PL PL VDD VDD sg13_lv_pmos w=4u l=10u

* gate line, its own hv diode leg, biased in every mode
* The line carries about 100 pF of gate, and at test entry the units leave triode for
* saturation and kick it by tens of mV. The diode is therefore four units of cells fed four
* times the unit current, so the test current is within 0.5 % of its final value at the
* first sample, 175 us after entry.
XmPG G PL VDD VDD sg13_lv_pmos w=16u l=10u ng=4
XmG G G VSS VSS sg13_hv_nmos w=46u l=120u ng=92

* cascode line
* One long diode at the unit current sits 0.2 to 0.28 V above the cascodes' own VGS, which
* places every unit's drain 40 to 60 mV above its saturation voltage. On the fast, hot
* corner that leaves the reference's cascodes 0.17 V below ICMP.
XmPC CAS PL VDD VDD sg13_lv_pmos w=4u l=10u
XmC CAS CAS VSS VSS sg13_hv_nmos w=1u l=30u

* power-down park
* The PMOS line to VDD and the gate and cascode lines to VSS, so no cell can sink from a
* pin while the pins' own switches are open.
XPI1 PDN PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPI2 PDN PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XKPL PL PDN VDD VDD sg13_hv_pmos w=1u l=0.5u
XKG G PD VSS VSS sg13_hv_nmos w=1u l=0.5u
XKC CAS PD VSS VSS sg13_hv_nmos w=1u l=0.5u

* group A into IN1 or IN3: 1, 2 and 4 units
Xd11 VDD VSS CAS A1N A3N VDD G1A1 G1C1 G1B1 testdac_drive3
Xu11 IN1 IN3 VDD G1A1 G1C1 G1B1 G CAS VSS testdac_cells3 n=23 nc=2
Xd12 VDD VSS CAS A1B0N A3B0N SAD0N G1A2 G1C2 G1B2 testdac_drive3
Xu12 IN1 IN3 VDD G1A2 G1C2 G1B2 G CAS VSS testdac_cells3 n=46 nc=4
Xd14 VDD VSS CAS A1B1N A3B1N SAD1N G1A4 G1C4 G1B4 testdac_drive3
Xu14 IN1 IN3 VDD G1A4 G1C4 G1B4 G CAS VSS testdac_cells3 n=92 nc=8

* group B into IN2 or IN3
Xd21 VDD VSS CAS B2N B3N VDD G2A1 G2C1 G2B1 testdac_drive3
Xu21 IN2 IN3 VDD G2A1 G2C1 G2B1 G CAS VSS testdac_cells3 n=23 nc=2
Xd22 VDD VSS CAS B2B0N B3B0N SAD0N G2A2 G2C2 G2B2 testdac_drive3
Xu22 IN2 IN3 VDD G2A2 G2C2 G2B2 G CAS VSS testdac_cells3 n=46 nc=4
Xd24 VDD VSS CAS B2B1N B3B1N SAD1N G2A4 G2C4 G2B4 testdac_drive3
Xu24 IN2 IN3 VDD G2A4 G2C4 G2B4 G CAS VSS testdac_cells3 n=92 nc=8

* low reference, 31 cells for every 23 of the test current (1.348)
Xdr1 VDD VSS CAS TMN VDD GRA1 GRB1 testdac_drive
Xur1 IREF VDD GRA1 GRB1 G CAS VSS testdac_cells n=31 nc=3
Xdr2 VDD VSS CAS SRB0N SRD0N GRA2 GRB2 testdac_drive
Xur2 IREF VDD GRA2 GRB2 G CAS VSS testdac_cells n=62 nc=5
Xdr4 VDD VSS CAS SRB1N SRD1N GRA4 GRB4 testdac_drive
Xur4 IREF VDD GRA4 GRB4 G CAS VSS testdac_cells n=124 nc=11

* high reference adds 3 cells for every 23 (1.478)
Xdh1 VDD VSS CAS SH0N SHD0N GHA1 GHB1 testdac_drive
Xuh1 IREF VDD GHA1 GHB1 G CAS VSS testdac_cells n=3 nc=1
Xdh2 VDD VSS CAS SH1N SHD1N GHA2 GHB2 testdac_drive
Xuh2 IREF VDD GHA2 GHB2 G CAS VSS testdac_cells n=6 nc=1
Xdh4 VDD VSS CAS SH2N SHD2N GHA4 GHB4 testdac_drive
Xuh4 IREF VDD GHA4 GHB4 G CAS VSS testdac_cells n=12 nc=1

* wire loads
CG G 0 40f
CCAS CAS 0 40f
CPL PL 0 10f
CIN1 IN1 0 10f
CIN2 IN2 0 10f
CIN3 IN3 0 10f
CIREF IREF 0 10f

.ends testdac

* group of unit cells and its two cascodes
* Every cell is one 0.5u/120u finger, so ratios are counted in cells. At 3 to 6 nA a cell
* sits in moderate inversion (gm/Id 11.5 /V on the slow, cold corner against 16.9 at
* L = 40 um), so the longer cell cuts the groups' share of the window sigma by 2.5 for three
* times the area. The cascodes double as the switches: the one on the output and the one
* on VDD take their gates from CAS or VSS.
.subckt testdac_cells OUT DUMP GA GB G CAS VSS n=23 nc=2
XmU S G VSS VSS sg13_hv_nmos w={n*0.5u} l=120u ng={n}
XmA OUT GA S VSS sg13_hv_nmos w={nc*2u} l=2u ng={nc}
XmB DUMP GB S VSS sg13_hv_nmos w={nc*2u} l=2u ng={nc}
.ends testdac_cells

* channel group of unit cells, with a second output cascode into IN3
.subckt testdac_cells3 OUT OUT3 DUMP GA GC GB G CAS VSS n=23 nc=2
XmU S G VSS VSS sg13_hv_nmos w={n*0.5u} l=120u ng={n}
XmA OUT GA S VSS sg13_hv_nmos w={nc*2u} l=2u ng={nc}
XmC OUT3 GC S VSS sg13_hv_nmos w={nc*2u} l=2u ng={nc}
XmB DUMP GB S VSS sg13_hv_nmos w={nc*2u} l=2u ng={nc}
.ends testdac_cells3

* cascode gate drivers, CAS when the select is low, VSS otherwise
* The pull-downs are hv NMOS because an off lv NMOS would draw tens of nA from CAS on the
* fast, hot corner.
.subckt testdac_drive VDD VSS CAS SAN SBN GA GB
XpA GA SAN CAS VDD sg13_lv_pmos w=0.3u l=0.13u
XnA GA SAN VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XpB GB SBN CAS VDD sg13_lv_pmos w=0.3u l=0.13u
XnB GB SBN VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends testdac_drive

.subckt testdac_drive3 VDD VSS CAS SAN SCN SBN GA GC GB
XpA GA SAN CAS VDD sg13_lv_pmos w=0.3u l=0.13u
XnA GA SAN VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XpC GC SCN CAS VDD sg13_lv_pmos w=0.3u l=0.13u
XnC GC SCN VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XpB GB SBN CAS VDD sg13_lv_pmos w=0.3u l=0.13u
XnB GB SBN VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends testdac_drive3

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

.subckt testdac_nand3 VDD VSS A B C Y
XPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
XPC Y C VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA Y A NX VSS sg13_lv_nmos w=1.5u l=0.13u
XNB NX B NY VSS sg13_lv_nmos w=1.5u l=0.13u
XNC NY C VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends testdac_nand3
