* ditvecmag test DAC and window reference
*
* Junction areas come from the kits' subcircuits, and wire loads are estimated as about
* 400 um of Metal1/Metal2 on the shared lines and 100 um on each output, at 0.1 fF/um.

.subckt testdac VDD VSS VBN EN1 EN2 D0 D1 SEL_HI IN1 IN2 IREF PD

* input buffers
Xb1 VDD VSS EN1 EN1N testdac_inv
Xb2 VDD VSS EN1N E1 testdac_inv
Xb3 VDD VSS EN2 EN2N testdac_inv
Xb4 VDD VSS EN2N E2 testdac_inv
Xb5 VDD VSS D0 B0N testdac_inv
Xb6 VDD VSS B0N B0 testdac_inv
Xb7 VDD VSS D1 B1N testdac_inv
Xb8 VDD VSS B1N B1 testdac_inv
Xb9 VDD VSS SEL_HI HIN testdac_inv
Xb10 VDD VSS HIN HI testdac_inv

* group selects, active low
* A group steers its current to the output or to VDD while its channel is enabled, so a
* code change moves no unit off its operating point and the gate line stays quiet.
Xs1 VDD VSS E1 B0 S1B0N testdac_nand2
Xs2 VDD VSS E1 B0N S1D0N testdac_nand2
Xs3 VDD VSS E1 B1 S1B1N testdac_nand2
Xs4 VDD VSS E1 B1N S1D1N testdac_nand2
Xs5 VDD VSS E2 B0 S2B0N testdac_nand2
Xs6 VDD VSS E2 B0N S2D0N testdac_nand2
Xs7 VDD VSS E2 B1 S2B1N testdac_nand2
Xs8 VDD VSS E2 B1N S2D1N testdac_nand2
Xt1 VDD VSS E1 E2 TMN testdac_nand2
Xt2 VDD VSS TMN TM testdac_inv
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

* IN1: 1, 2 and 4 units
Xd11 VDD VSS CAS EN1N VDD G1A1 G1B1 testdac_drive
Xu11 IN1 VDD G1A1 G1B1 G CAS VSS testdac_cells n=23 nc=2
Xd12 VDD VSS CAS S1B0N S1D0N G1A2 G1B2 testdac_drive
Xu12 IN1 VDD G1A2 G1B2 G CAS VSS testdac_cells n=46 nc=4
Xd14 VDD VSS CAS S1B1N S1D1N G1A4 G1B4 testdac_drive
Xu14 IN1 VDD G1A4 G1B4 G CAS VSS testdac_cells n=92 nc=8

* IN2
Xd21 VDD VSS CAS EN2N VDD G2A1 G2B1 testdac_drive
Xu21 IN2 VDD G2A1 G2B1 G CAS VSS testdac_cells n=23 nc=2
Xd22 VDD VSS CAS S2B0N S2D0N G2A2 G2B2 testdac_drive
Xu22 IN2 VDD G2A2 G2B2 G CAS VSS testdac_cells n=46 nc=4
Xd24 VDD VSS CAS S2B1N S2D1N G2A4 G2B4 testdac_drive
Xu24 IN2 VDD G2A4 G2B4 G CAS VSS testdac_cells n=92 nc=8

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

* cascode gate drivers, CAS when the select is low, VSS otherwise
* The pull-downs are hv NMOS because an off lv NMOS would draw tens of nA from CAS on the
* fast, hot corner.
.subckt testdac_drive VDD VSS CAS SAN SBN GA GB
XpA GA SAN CAS VDD sg13_lv_pmos w=0.3u l=0.13u
XnA GA SAN VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XpB GB SBN CAS VDD sg13_lv_pmos w=0.3u l=0.13u
XnB GB SBN VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends testdac_drive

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
