* ditvecmag signal-path replica for the headroom benches, typed out by
* scripts/signal_replica.py from cells/ditvecmag.sp and its blocks. Each replica sits at
* its device's terminal voltages through unity followers on the top's nets, so it
* carries the same operating point and can be read by name when the blocks are drawn.

e_in1 r_in1 0 in1 0 1
e_in2 r_in2 0 in2 0 1
e_in3 r_in3 0 in3 0 1
e_vdd r_vdd 0 vdd 0 1
e_vss r_vss 0 vss 0 1
e_xdut_dc r_xdut_dc 0 xdut.dc 0 1
e_xdut_dm0 r_xdut_dm0 0 xdut.dm0 0 1
e_xdut_n0 r_xdut_n0 0 xdut.n0 0 1
e_xdut_o1 r_xdut_o1 0 xdut.o1 0 1
e_xdut_o2 r_xdut_o2 0 xdut.o2 0 1
e_xdut_o3 r_xdut_o3 0 xdut.o3 0 1
e_xdut_q1 r_xdut_q1 0 xdut.q1 0 1
e_xdut_q2 r_xdut_q2 0 xdut.q2 0 1
e_xdut_q3 r_xdut_q3 0 xdut.q3 0 1
e_xdut_vbcd r_xdut_vbcd 0 xdut.vbcd 0 1
e_xdut_vbci r_xdut_vbci 0 xdut.vbci 0 1
e_xdut_vbcp r_xdut_vbcp 0 xdut.vbcp 0 1
e_xdut_vbcr r_xdut_vbcr 0 xdut.vbcr 0 1
e_xdut_xcore_p1 r_xdut_xcore_p1 0 xdut.xcore.p1 0 1
e_xdut_xcore_p2 r_xdut_xcore_p2 0 xdut.xcore.p2 0 1
e_xdut_xcore_p3 r_xdut_xcore_p3 0 xdut.xcore.p3 0 1
e_xdut_xin1_a r_xdut_xin1_a 0 xdut.xin1.a 0 1
e_xdut_xin1_ad r_xdut_xin1_ad 0 xdut.xin1.ad 0 1
e_xdut_xin1_qd r_xdut_xin1_qd 0 xdut.xin1.qd 0 1
e_xdut_xin1_r r_xdut_xin1_r 0 xdut.xin1.r 0 1
e_xdut_xin2_a r_xdut_xin2_a 0 xdut.xin2.a 0 1
e_xdut_xin2_ad r_xdut_xin2_ad 0 xdut.xin2.ad 0 1
e_xdut_xin2_qd r_xdut_xin2_qd 0 xdut.xin2.qd 0 1
e_xdut_xin2_r r_xdut_xin2_r 0 xdut.xin2.r 0 1
e_xdut_xin3_a r_xdut_xin3_a 0 xdut.xin3.a 0 1
e_xdut_xin3_ad r_xdut_xin3_ad 0 xdut.xin3.ad 0 1
e_xdut_xin3_qd r_xdut_xin3_qd 0 xdut.xin3.qd 0 1
e_xdut_xin3_r r_xdut_xin3_r 0 xdut.xin3.r 0 1
e_xdut_xout_ja r_xdut_xout_ja 0 xdut.xout.ja 0 1
e_xdut_xout_jb r_xdut_xout_jb 0 xdut.xout.jb 0 1
e_xdut_xout_jc r_xdut_xout_jc 0 xdut.xout.jc 0 1

xr_xin1_xmpd r_xdut_xin1_ad r_in1 r_vdd r_vdd sg13_lv_pmos w=14u l=14u ng=2
xr_xin1_xmpo r_xdut_xin1_a r_in1 r_vdd r_vdd sg13_lv_pmos w=14u l=14u ng=2
xr_xin1_xmpcd r_in1 r_xdut_vbci r_xdut_xin1_ad r_xdut_xin1_ad sg13_lv_pmos w=2.5u l=0.25u ng=1
xr_xin1_xmpc r_xdut_xin1_r r_xdut_vbci r_xdut_xin1_a r_xdut_xin1_a sg13_lv_pmos w=2.5u l=0.25u ng=1
xr_xin1_xmnd r_xdut_xin1_qd r_xdut_xin1_r r_vss r_vss sg13_hv_nmos w=150u l=10u ng=15
xr_xin1_xmno r_xdut_q1 r_xdut_xin1_r r_vss r_vss sg13_hv_nmos w=150u l=10u ng=15
xr_xin1_xmnc r_xdut_xin1_r r_xdut_vbcr r_xdut_xin1_qd r_vss sg13_hv_nmos w=20u l=0.5u ng=8
xr_xin2_xmpd r_xdut_xin2_ad r_in2 r_vdd r_vdd sg13_lv_pmos w=14u l=14u ng=2
xr_xin2_xmpo r_xdut_xin2_a r_in2 r_vdd r_vdd sg13_lv_pmos w=14u l=14u ng=2
xr_xin2_xmpcd r_in2 r_xdut_vbci r_xdut_xin2_ad r_xdut_xin2_ad sg13_lv_pmos w=2.5u l=0.25u ng=1
xr_xin2_xmpc r_xdut_xin2_r r_xdut_vbci r_xdut_xin2_a r_xdut_xin2_a sg13_lv_pmos w=2.5u l=0.25u ng=1
xr_xin2_xmnd r_xdut_xin2_qd r_xdut_xin2_r r_vss r_vss sg13_hv_nmos w=150u l=10u ng=15
xr_xin2_xmno r_xdut_q2 r_xdut_xin2_r r_vss r_vss sg13_hv_nmos w=150u l=10u ng=15
xr_xin2_xmnc r_xdut_xin2_r r_xdut_vbcr r_xdut_xin2_qd r_vss sg13_hv_nmos w=20u l=0.5u ng=8
xr_xin3_xmpd r_xdut_xin3_ad r_in3 r_vdd r_vdd sg13_lv_pmos w=14u l=14u ng=2
xr_xin3_xmpo r_xdut_xin3_a r_in3 r_vdd r_vdd sg13_lv_pmos w=14u l=14u ng=2
xr_xin3_xmpcd r_in3 r_xdut_vbci r_xdut_xin3_ad r_xdut_xin3_ad sg13_lv_pmos w=2.5u l=0.25u ng=1
xr_xin3_xmpc r_xdut_xin3_r r_xdut_vbci r_xdut_xin3_a r_xdut_xin3_a sg13_lv_pmos w=2.5u l=0.25u ng=1
xr_xin3_xmnd r_xdut_xin3_qd r_xdut_xin3_r r_vss r_vss sg13_hv_nmos w=150u l=10u ng=15
xr_xin3_xmno r_xdut_q3 r_xdut_xin3_r r_vss r_vss sg13_hv_nmos w=150u l=10u ng=15
xr_xin3_xmnc r_xdut_xin3_r r_xdut_vbcr r_xdut_xin3_qd r_vss sg13_hv_nmos w=20u l=0.5u ng=8
xr_xcore_xmb1 r_xdut_xcore_p1 r_xdut_xcore_p1 r_vdd r_vdd sg13_lv_pmos w=45u l=4.5u ng=6
xr_xcore_xmb2 r_xdut_xcore_p2 r_xdut_xcore_p2 r_vdd r_vdd sg13_lv_pmos w=45u l=4.5u ng=6
xr_xcore_xmb3 r_xdut_xcore_p3 r_xdut_xcore_p3 r_vdd r_vdd sg13_lv_pmos w=45u l=4.5u ng=6
xr_xcore_xm0 r_xdut_dm0 r_xdut_n0 r_vdd r_vdd sg13_lv_pmos w=45u l=4.5u ng=6
xr_xcore_xmo1 r_xdut_o1 r_xdut_n0 r_vdd r_vdd sg13_lv_pmos w=45u l=4.5u ng=6
xr_xcore_xmo2 r_xdut_o2 r_xdut_n0 r_vdd r_vdd sg13_lv_pmos w=45u l=4.5u ng=6
xr_xcore_xmo3 r_xdut_o3 r_xdut_n0 r_vdd r_vdd sg13_lv_pmos w=45u l=4.5u ng=6
xr_xcore_xma1 r_xdut_q1 r_xdut_q1 r_xdut_xcore_p1 r_xdut_xcore_p1 sg13_lv_pmos w=45u l=4.5u ng=6
xr_xcore_xma2 r_xdut_q2 r_xdut_q2 r_xdut_xcore_p2 r_xdut_xcore_p2 sg13_lv_pmos w=45u l=4.5u ng=6
xr_xcore_xma3 r_xdut_q3 r_xdut_q3 r_xdut_xcore_p3 r_xdut_xcore_p3 sg13_lv_pmos w=45u l=4.5u ng=6
xr_xcore_xmc1 r_xdut_dc r_xdut_q1 r_xdut_n0 r_xdut_n0 sg13_lv_pmos w=45u l=4.5u ng=6
xr_xcore_xmc2 r_xdut_dc r_xdut_q2 r_xdut_n0 r_xdut_n0 sg13_lv_pmos w=45u l=4.5u ng=6
xr_xcore_xmc3 r_xdut_dc r_xdut_q3 r_xdut_n0 r_xdut_n0 sg13_lv_pmos w=45u l=4.5u ng=6
xr_xout_xmcd r_vss r_xdut_vbcd r_xdut_dc r_xdut_dc sg13_lv_pmos w=80u l=0.5u ng=8
xr_xout_xmc0 r_xdut_n0 r_xdut_vbcp r_xdut_dm0 r_xdut_dm0 sg13_lv_pmos w=40u l=1u ng=4
xr_xout_xmca r_xdut_xout_ja r_xdut_vbcp r_xdut_o1 r_xdut_o1 sg13_lv_pmos w=40u l=1u ng=4
xr_xout_xmcb r_xdut_xout_jb r_xdut_vbcp r_xdut_o2 r_xdut_o2 sg13_lv_pmos w=40u l=1u ng=4
xr_xout_xmcc r_xdut_xout_jc r_xdut_vbcp r_xdut_o3 r_xdut_o3 sg13_lv_pmos w=40u l=1u ng=4
