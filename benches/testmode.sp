* ditvecmag test mode from reset, with the sequencer in d_cosim

.include fixture.sp

vdd vdd 0 {vdd}
i1 ch1 0 dc 0
i2 ch2 0 dc 0

* tester: 100 kHz clock, reset released and both enables raised at 20 us
vclk clk 0 pulse(0 {vdd} 5u 1n 1n 4.999u 10u)
vrst rst_n 0 pwl(0 0 20u 0 20.001u {vdd})
ven1 en1 0 pwl(0 0 20u 0 20.001u {vdd})
ven2 en2 0 pwl(0 0 20u 0 20.001u {vdd})

* sequencer, inputs then outputs in declaration order, D MSB first
aadc [clk rst_n en1 en2 cmp] [clk_d rst_n_d en1_d en2_d cmp_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
aseq [clk_d rst_n_d en1_d en2_d cmp_d] [d1_d d0_d sel_hi_d cmp_en_d pass_d done_d] null sequencer
.model sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/test_sequencer.vvp"])
adac [d1_d d0_d sel_hi_d cmp_en_d pass_d done_d] [d1 d0 sel_hi cmp_en pass done] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
cpass pass 0 5f
cdone done 0 5f

* The VVP image runs once a session, so this deck has one analysis only.
.tran 50n 540u 0 50n
.save i(vmeasout) i(vmeas1) i(vmeas2) v(sel_hi) v(pass) v(done) v(cmp)
.save @n.xdut.xin1.xmpd.nsg13_lv_pmos[ids] @n.xdut.xin2.xmpd.nsg13_lv_pmos[ids]
.save @n.xdut.xcmp.xmm1.nsg13_lv_pmos[ids]

.control
run
let iout = i(vmeasout)
let itest1 = @n.xdut.xin1.xmpd.nsg13_lv_pmos[ids] - i(vmeas1)
let itest2 = @n.xdut.xin2.xmpd.nsg13_lv_pmos[ids] - i(vmeas2)
let iref = abs(@n.xdut.xcmp.xmm1.nsg13_lv_pmos[ids])
let error = 100*(iout/sqrt(itest1^2 + itest2^2) - 1)
let error_abs = abs(error)
let ratio = iout/iref

* Each window is read where SEL_HI is about to change, after its full wait.
set err_worst = 0
set lo_least = 100
set hi_least = 100
let code = 0
while code < 4
  let edge = code + 1
  meas tran err_code find error when v(sel_hi)=0.5 rise=$&edge
  meas tran itest_code find itest1 when v(sel_hi)=0.5 rise=$&edge
  meas tran ratio_lo find ratio when v(sel_hi)=0.5 rise=$&edge
  meas tran ratio_hi find ratio when v(sel_hi)=0.5 fall=$&edge
  let margin_lo = 100*(ratio_lo - 1)
  let margin_hi = 100*(1 - ratio_hi)
  echo "code $&code itest_na $&itest_code error_pct $&err_code margin_lo_pct $&margin_lo margin_hi_pct $&margin_hi"
  if abs(err_code) > $err_worst
    let worst = abs(err_code)
    set err_worst = $&worst
  end
  if margin_lo < $lo_least
    set lo_least = $&margin_lo
  end
  if margin_hi < $hi_least
    set hi_least = $&margin_hi
  end
  let code = code + 1
end

meas tran done_level find v(done) at=535u
meas tran pass_level find v(pass) at=535u
let pass = 0
if pass_level > 0.5
  let pass = 1
end
let err_pct = $err_worst
let margin_lo_pct = $lo_least
let margin_hi_pct = $hi_least
print err_pct pass margin_lo_pct margin_hi_pct
.endc
.end
