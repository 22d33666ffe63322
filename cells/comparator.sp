* ditvecmag current comparator
*
* Junction areas come from the kits' subcircuits. The wire on ICMP is about 100 um of
* Metal1/Metal2 at 0.1 fF/um.

.subckt comparator VDD VSS VBP ICMP CMP_EN CMP READY

* enable, only once the bias is READY
XE1 ENB CMP_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XE5 ENB READY VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XE2 ENB CMP_EN EX VSS sg13_lv_nmos w=0.3u l=0.13u
XE6 EX READY VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XE3 EN ENB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XE4 EN ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* first stage, trip at one hv VGS
* ICMP settles where the input device sinks the unit current, 0.45 V on the fast, hot corner
* and 0.63 V on the slow, cold one, so both the output cascode and the reference stay
* saturated. The source switch stops the input from fighting the pull-up on Y when
* disabled.
XL1S L1 ENB VDD VDD sg13_lv_pmos w=1u l=0.13u
XL1 Y VBP L1 VDD sg13_lv_pmos w=4u l=10u
XM1 Y ICMP NS VSS sg13_hv_nmos w=4u l=2u
XM1S NS EN VSS VSS sg13_hv_nmos w=2u l=0.45u
XYU Y EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* followers on ICMP
* Y sits between the two followers' thresholds when the currents balance, so exactly one
* of them carries the difference and the other is held off by several hundred mV. The one
* that sinks is an lv PMOS in its own well on ICMP. The one that supplies is an hv NMOS,
* because an lv NMOS there would leak a nA into ICMP on the fast, hot corner. On the slow,
* cold corner Y reaches VDD before that follower conducts, and ICMP rests near 0.45 V
* until the difference changes sign.
XSK VSS Y ICMP ICMP sg13_lv_pmos w=0.5u l=1u
XSP VDD Y ICMP VSS sg13_hv_nmos w=20u l=1u ng=2

* second stage, trip just above the first
XL2S L2 ENB VDD VDD sg13_lv_pmos w=1u l=0.13u
XL2 Z VBP L2 VDD sg13_lv_pmos w=4u l=10u
XM2 Z Y VSS VSS sg13_hv_nmos w=1u l=2u

* output, low while disabled
XO1 ZN Z VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XO2 ZN EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XO3 ZN Z OX VSS sg13_lv_nmos w=0.3u l=0.13u
XO4 OX EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XO5 CMP ZN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XO6 CMP ZN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* wire loads
CX ICMP VSS 10f
CY Y VSS 3f
CZ Z VSS 3f

.ends comparator
