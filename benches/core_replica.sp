* ditvecmag core replica for the benches, typed out by scripts/core_replica.py from
* cells/tlcore.sp. Benches set each vr_ source to the core's own net voltage, so every
* replica carries its device's operating point and can be probed by name, which the
* renumbered devices of the extracted core cannot.

vr_dc r_dc 0 0
vr_dm0 r_dm0 0 0
vr_n0 r_n0 0 0
vr_o1 r_o1 0 0
vr_o2 r_o2 0 0
vr_o3 r_o3 0 0
vr_p1 r_p1 0 0
vr_p2 r_p2 0 0
vr_p3 r_p3 0 0
vr_q1 r_q1 0 0
vr_q2 r_q2 0 0
vr_q3 r_q3 0 0
vr_vdd r_vdd 0 0

xrmb1 r_p1 r_p1 r_vdd r_vdd sg13_lv_pmos w=45u l=4.5u ng=6
xrmb2 r_p2 r_p2 r_vdd r_vdd sg13_lv_pmos w=45u l=4.5u ng=6
xrmb3 r_p3 r_p3 r_vdd r_vdd sg13_lv_pmos w=45u l=4.5u ng=6
xrm0 r_dm0 r_n0 r_vdd r_vdd sg13_lv_pmos w=45u l=4.5u ng=6
xrmo1 r_o1 r_n0 r_vdd r_vdd sg13_lv_pmos w=45u l=4.5u ng=6
xrmo2 r_o2 r_n0 r_vdd r_vdd sg13_lv_pmos w=45u l=4.5u ng=6
xrmo3 r_o3 r_n0 r_vdd r_vdd sg13_lv_pmos w=45u l=4.5u ng=6
xrma1 r_q1 r_q1 r_p1 r_p1 sg13_lv_pmos w=45u l=4.5u ng=6
xrma2 r_q2 r_q2 r_p2 r_p2 sg13_lv_pmos w=45u l=4.5u ng=6
xrma3 r_q3 r_q3 r_p3 r_p3 sg13_lv_pmos w=45u l=4.5u ng=6
xrmc1 r_dc r_q1 r_n0 r_n0 sg13_lv_pmos w=45u l=4.5u ng=6
xrmc2 r_dc r_q2 r_n0 r_n0 sg13_lv_pmos w=45u l=4.5u ng=6
xrmc3 r_dc r_q3 r_n0 r_n0 sg13_lv_pmos w=45u l=4.5u ng=6
