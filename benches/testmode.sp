* ditvecmag test mode from reset, with the sequencer in d_cosim

.include fixture.sp

vdd vdd 0 {vdd}
i1 ch1 0 dc 0
i2 ch2 0 dc 0

* tester: 100 kHz clock, reset released and the enables of channels 1 and 2 raised at 20 us
vclk clk 0 pulse(0 {vdd} 5u 1n 1n 4.999u 10u)
vrst rst_n 0 pwl(0 0 20u 0 20.001u {vdd})
vten1 tester_en1 0 pwl(0 0 20u 0 20.001u {vdd})
vten2 tester_en2 0 pwl(0 0 20u 0 20.001u {vdd})
vten3 tester_en3 0 0
vpd pd 0 0

* sequencer, inputs then outputs in declaration order, buses MSB first
* Its steers drive the DAC's enables EN1 to EN3 (EN3 is held low by the fixture).
aadc [clk rst_n tester_en1 tester_en2 tester_en3 pd cmp] [clk_d rst_n_d en1_d en2_d en3_d pd_d cmp_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
aseq [clk_d rst_n_d en1_d en2_d en3_d pd_d cmp_d] [d1_d d0_d sel_hi_d cmp_en_d steer3_d steer2_d steer1_d pass_d done_d] null sequencer
.model sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/test_sequencer.vvp"])
adac [d1_d d0_d sel_hi_d cmp_en_d steer2_d steer1_d pass_d done_d] [d1 d0 sel_hi cmp_en en2 en1 pass done] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
cpass pass 0 5f
cdone done 0 5f

* The VVP image runs once a session, so this deck has one analysis only.
.tran 50n 540u 0 50n
.save i(vmeasout) i(vmeas1) i(vmeas2) v(sel_hi) v(pass) v(done) v(cmp)
.save @n.xdut.xin1.xmpd.nsg13_lv_pmos[ids] @n.xdut.xin2.xmpd.nsg13_lv_pmos[ids]
.save @n.xdut.xout.xmcc.nsg13_lv_pmos[ids]
.save @n.xdut.xdac.xu11.xma.nsg13_hv_nmos[ids] @n.xdut.xdac.xu12.xma.nsg13_hv_nmos[ids] @n.xdut.xdac.xu14.xma.nsg13_hv_nmos[ids]
.save @n.xdut.xdac.xu21.xma.nsg13_hv_nmos[ids] @n.xdut.xdac.xu22.xma.nsg13_hv_nmos[ids] @n.xdut.xdac.xu24.xma.nsg13_hv_nmos[ids]
.save @n.xdut.xdac.xur1.xma.nsg13_hv_nmos[ids] @n.xdut.xdac.xur2.xma.nsg13_hv_nmos[ids] @n.xdut.xdac.xur4.xma.nsg13_hv_nmos[ids]
.save @n.xdut.xdac.xuh1.xma.nsg13_hv_nmos[ids] @n.xdut.xdac.xuh2.xma.nsg13_hv_nmos[ids] @n.xdut.xdac.xuh4.xma.nsg13_hv_nmos[ids]

* Itest is the DAC's own current into each pin, and s (error) compares Iout with the
* currents that enter the pins, which also carry the channel networks' few hundred pA.
* Both margins compare the currents that meet on the comparator's input node.
.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
run
let iout = i(vmeasout)
let itest1 = @n.xdut.xdac.xu11.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xu12.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xu14.xma.nsg13_hv_nmos[ids]
let itest2 = @n.xdut.xdac.xu21.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xu22.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xu24.xma.nsg13_hv_nmos[ids]
let itest = (itest1 + itest2)/2
let ipin1 = @n.xdut.xin1.xmpd.nsg13_lv_pmos[ids]
let ipin2 = @n.xdut.xin2.xmpd.nsg13_lv_pmos[ids]
let icmp = abs(@n.xdut.xout.xmcc.nsg13_lv_pmos[ids])
let iref = @n.xdut.xdac.xur1.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xur2.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xur4.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xuh1.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xuh2.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xuh4.xma.nsg13_hv_nmos[ids]
let test_error = 100*(iout/(sqrt(2)*itest) - 1)
let error = 100*(iout/sqrt(ipin1^2 + ipin2^2) - 1)
let ratio = icmp/iref

* the sequence must have run to its end
* A failed measure keeps its old value, so every one starts from a value it cannot
* produce, and a missing edge fails the run.
let sel_rise4 = -1
meas tran sel_rise4 when v(sel_hi)=0.5 rise=4
let sel_fall4 = -1
meas tran sel_fall4 when v(sel_hi)=0.5 fall=4
let done_rise = -1
meas tran done_rise when v(done)=0.5 rise=1
let complete = 1
if sel_rise4 < 0
  let complete = 0
end
if sel_fall4 < 0
  let complete = 0
end
if done_rise < 0
  let complete = 0
end

* per code, read just before each result is sampled
* ok_lo is taken on the clock edge that raises SEL_HI and ok_hi on the one that drops it.
* The code changes on that second edge too, so both are read 100 ns ahead of the edge.
let err_worst = 0
let lo_least = 100
let hi_least = 100
let code = 0
while code < 4
  let edge = code + 1
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(sel_hi)=0.5 rise=$&edge
  meas tran t_fall when v(sel_hi)=0.5 fall=$&edge
  let t_lo = t_rise - 1e-7
  let t_hi = t_fall - 1e-7
  let test_code = 999
  let error_code = 999
  let itest_code = 0
  let ratio_lo = 0
  let ratio_hi = 999
  meas tran test_code find test_error at=$&t_lo
  meas tran error_code find error at=$&t_lo
  meas tran itest_code find itest at=$&t_lo
  meas tran ratio_lo find ratio at=$&t_lo
  meas tran ratio_hi find ratio at=$&t_hi
  let itest_na = 1e9*itest_code
  let margin_lo = 100*(ratio_lo - 1)
  let margin_hi = 100*(1 - ratio_hi)
  echo "code $&code itest_na $&itest_na test_error_pct $&test_code error_pct $&error_code margin_lo_pct $&margin_lo margin_hi_pct $&margin_hi"
  if abs(test_code) > err_worst
    let err_worst = abs(test_code)
  end
  if margin_lo < lo_least
    let lo_least = margin_lo
  end
  if margin_hi < hi_least
    let hi_least = margin_hi
  end
  let code = code + 1
end

let pass_level = -1
meas tran pass_level find v(pass) at=535u
let done_level = -1
meas tran done_level find v(done) at=535u

let err_pct = err_worst
let pass = 0
if pass_level > 0.5
  let pass = 1
end
if done_level < 0.5
  let pass = 0
end
if complete < 1
  let err_pct = 999
  let pass = 0
end
let margin_lo_pct = lo_least
let margin_hi_pct = hi_least
echo "sequence sel_hi_rise4 $&sel_rise4 sel_hi_fall4 $&sel_fall4 done_rise $&done_rise"
print err_pct pass margin_lo_pct margin_hi_pct
.endc
.end
