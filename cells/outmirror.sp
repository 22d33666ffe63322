* ditvecmag output mirror
*
* Junction areas come from the kit's sg13_lv subcircuit, which computes as, ad, ps and pd
* from w and ng when they are left at 0. Wire loads are estimated as about 100 um of
* Metal1/Metal2 per net at 0.1 fF/um, 300 um on the shared gate lines.

.subckt outmirror VDD VSS VBCP DC IOUT IOUT_PAD ICMP

* cascode on DC
* Its gate follows VDD, so the drain of MC1 and MC2 moves with N0 over the supply range.
* Own well on DC to keep its VSG low.
XMCP SUM VBCP DC DC sg13_lv_pmos w=20u l=1u ng=2

* input, cascoded, diode driven through a follower
* Bottom devices 100 um2 for matching. W/L = 4 keeps their leakage at VGS = 0 low. The
* cascode gate line is the top diode, so every bottom drain sits at the input's level, one
* follower VGS above the gate line. Wide cascodes and follower keep SUM low enough for the
* cascode on DC at 1.4 uA.
XMCD SUM SUM Y  VSS sg13_lv_nmos w=40u l=1u ng=4
XMND Y   G   VSS VSS sg13_lv_nmos w=20u l=5u ng=2
XMF  VDD Y   G   VSS sg13_lv_nmos w=20u l=1u ng=2

* The diode copies the signal into the follower, so its gm tracks the loop gm.
XMK G G VSS VSS sg13_lv_nmos w=20u l=5u ng=2

* outputs to the chip, the pad and the comparator
XMCA IOUT     SUM YA  VSS sg13_lv_nmos w=40u l=1u ng=4
XMNA YA       G   VSS VSS sg13_lv_nmos w=20u l=5u ng=2
XMCB IOUT_PAD SUM YB  VSS sg13_lv_nmos w=40u l=1u ng=4
XMNB YB       G   VSS VSS sg13_lv_nmos w=20u l=5u ng=2
XMCC ICMP     SUM YC  VSS sg13_lv_nmos w=40u l=1u ng=4
XMNC YC       G   VSS VSS sg13_lv_nmos w=20u l=5u ng=2

* wire loads
CDC DC 0 10f
CSUM SUM 0 30f
CY Y 0 10f
CG G 0 30f

.ends outmirror
