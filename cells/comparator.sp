* comparator
* Junction areas (as, ad, ps, pd) are left at 0, so the kit's sg13_lv subcircuit computes them from w and ng.

.subckt comparator VDD VSS VBP IREF ICMP CMP_EN CMP

* enable inverter
XME1 ENB CMP_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1   $ minimum logic
XME2 ENB CMP_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum logic

* bias from VBP, about 100 nA per branch
XMB1 SW ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ switch, drop of a few mV
XMB2 NB VBP SW VDD sg13_lv_pmos w=4u l=10u ng=1       $ unit size of the bias line
XMB3 NB NB VSS VSS sg13_lv_nmos w=1u l=10u ng=1       $ long for a quiet, matched NB
XMB4 NB ENB VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1    $ small, only holds NB low
XMB5 VC NB VSS VSS sg13_lv_nmos w=1u l=10u ng=1         $ copy of XMB3
XMB6 VC VC VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1     $ weak diode sets VDD-VC near 0.6 V

* cascoded mirror, IREF is the diode
XMM1 A IREF VDD VDD sg13_lv_pmos w=1u l=4u ng=1       $ 0.25 square, large Vsg keeps the cascode window open at 135 nA
XMM2 IREF VC A VDD sg13_lv_pmos w=8u l=2u ng=1        $ wide for a low Vsg, long for low DIBL at 1 uA
XMM3 B IREF VDD VDD sg13_lv_pmos w=1u l=4u ng=1         $ equal to XMM1
XMM4 ICMP VC B VDD sg13_lv_pmos w=8u l=2u ng=1          $ equal to XMM2

* first stage, trip at VDD minus one PMOS Vsg
XMA1 Y ICMP VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1     $ small gate on X, sets X at 0.5 to 0.9 V
XMA2 Y NB VSS VSS sg13_lv_nmos w=0.4u l=1u ng=1       $ a few hundred nA, short for a low gain

* clamps on X
* The first stage drives both followers, so the surplus current of either sign flows through them and X moves
* only a few mV. This keeps the 0.5 pF of ICMP wiring from setting the decision time.
XMF1 VDD Y ICMP VSS sg13_lv_nmos w=0.3u l=1u ng=1     $ supplies X when ICMP > IREF
XMF2 VSS Y ICMP VDD sg13_lv_pmos w=1u l=0.5u ng=1     $ sinks X when IREF > ICMP

* second stage
* Keep the load on NB small. A large one couples the Z edge into NB and made the loop relax at ff.
XMS1 Z Y VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1       $ weak, trip between the two clamp levels of Y
XMS2 Z NB VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1        $ small gate, so little charge is kicked into NB

* output, low while disabled
XMO1 O Z VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1        $ series PMOS of the NOR, doubled
XMO2 CMP ENB O VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMO3 CMP Z VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1     $ minimum logic
XMO4 CMP ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* disable, X and Y held at VDD
XMD1 IREF CMP_EN VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1  $ long for low leakage into the mirror
XMD2 ICMP CMP_EN VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1  $ long for low leakage into X
XMD3 Y CMP_EN VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1     $ same as XMD2

* wire on X, about 80 um of Metal1/Metal2 at 0.1 fF/um
CX ICMP VSS 8f
.ends comparator
