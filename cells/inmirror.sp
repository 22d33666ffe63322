* ditvecmag input mirror, one per channel
*
* Junction areas come from the kit's sg13_lv subcircuit, which computes as, ad, ps and pd
* from w and ng when they are left at 0. Wire loads are estimated as about 100 um of
* Metal1/Metal2 per net at 0.1 fF/um.

.subckt inmirror VDD VSS VBN IN Q

* PMOS mirror at the pin
* L = 5 um keeps the Early error near 1 % over 0.6 V of drain difference, 50 um2 for matching
XMPD IN IN VDD VDD sg13_lv_pmos w=10u l=5u ng=2
XMPO R  IN VDD VDD sg13_lv_pmos w=10u l=5u ng=2

* NMOS return, cascoded
* The kit's NMOS loses 30 % of current per volt of drain in weak inversion, so the output
* and the diode see the same drain voltage through matched cascodes. 100 um2 for matching,
* W/L = 4 to keep their leakage at VGS = 0 low at zero input.
XMCD R  R Y  VSS sg13_lv_nmos w=20u l=1u ng=2
XMND Y  G VSS VSS sg13_lv_nmos w=20u l=5u ng=2
XMCO Q  R YO VSS sg13_lv_nmos w=20u l=1u ng=2
XMNO YO G VSS VSS sg13_lv_nmos w=20u l=5u ng=2

* diode driven through a follower
* Y sits one follower VGS above G, so the return diode stays saturated at 21 nA on the
* fast, hot corner.
XMNF VDD Y G VSS sg13_lv_nmos w=10u l=1u
XMNB G VBN VSS VSS sg13_lv_nmos w=9u l=10u

* The follower also carries a copy of the signal through this diode, so its gm tracks the
* loop gm and the diode loop stays stable at 1.4 uA without a large capacitor.
XMNK G G VSS VSS sg13_lv_nmos w=20u l=5u ng=2

* wire loads
CIN IN 0 10f
CR R 0 10f
CY Y 0 10f
CG G 0 10f

.ends inmirror
