* ditvecmag three-input test mode from reset, with the sequencer in d_cosim

.include fixture3.sp

.param period=10u

vdd vdd 0 {vdd}
i1 ch1 0 dc 0
i2 ch2 0 dc 0
i3 ch3 0 dc 0

* tester: clock, reset released and all three enables raised at 20 us
vclk clk 0 pulse(0 {vdd} {period/2} 1n 1n {period/2 - 1n} {period})
vrst rst_n 0 pwl(0 0 20u 0 20.001u {vdd})
vten1 tester_en1 0 pwl(0 0 20u 0 20.001u {vdd})
vten2 tester_en2 0 pwl(0 0 20u 0 20.001u {vdd})
vten3 tester_en3 0 pwl(0 0 20u 0 20.001u {vdd})
vpd pd 0 0

* sequencer, inputs then outputs in declaration order, buses MSB first; its steers drive
* the DAC's enables
aadc [clk rst_n tester_en1 tester_en2 tester_en3 pd cmp] [clk_d rst_n_d en1_d en2_d en3_d pd_d cmp_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
aseq [clk_d rst_n_d en1_d en2_d en3_d pd_d cmp_d] [d1_d d0_d sel_hi_d cmp_en_d steer3_d steer2_d steer1_d pass_d done_d] null sequencer
.model sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/test_sequencer.vvp"])
adac [d1_d d0_d sel_hi_d cmp_en_d steer3_d steer2_d steer1_d pass_d done_d] [d1 d0 sel_hi cmp_en en3 en2 en1 pass done] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
cpass pass 0 5f
cdone done 0 5f

* test current from a second DAC on the same gate bias and steers, its pins and IREF
* held at the first one's levels, so Itest is read at its pins
xref vdd vss xdut.vbn en1 en2 en3 d0 d1 sel_hi rp1 rp2 rp3 riref pd testdac
erp1 rp1x 0 in1 0 1
erp2 rp2x 0 in2 0 1
erp3 rp3x 0 in3 0 1
vrp1 rp1x rp1 0
vrp2 rp2x rp2 0
vrp3 rp3x rp3 0
eriref riref 0 xdut.icmp 0 1

* The VVP image runs once a session, so this deck has one analysis only. The run ends
* 150 clocks after the start at 20 us, 7 clocks after DONE.
* A largest step of 100 ns rather than 50 ns moved no check by more than 0.0002 % at tt
* and took a quarter off the run.
.tran 50n {20u + 150*period} 0 100n
.save i(vmeasout) i(vmeas1) i(vmeas2) i(vmeas3) i(vrp1) i(vrp2) i(vrp3) v(sel_hi) v(pass) v(done) v(cmp) v(en1) v(en2) v(en3)

* Itest is the mean of the two steered channels of the second DAC, and s compares Iout
* with the currents that enter the pins.
.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
run
let iout = i(vmeasout)
let itest = (i(vrp1) + i(vrp2) + i(vrp3))/2
let test_error = 100*(iout/(sqrt(2)*itest) - 1)

* the sequence must have run to its end
* A failed measure keeps its old value, so every one starts from a value it cannot
* produce, and a missing edge fails the run.
let sel_rise12 = -1
meas tran sel_rise12 when v(sel_hi)=0.5 rise=12
let sel_fall12 = -1
meas tran sel_fall12 when v(sel_hi)=0.5 fall=12
let done_rise = -1
meas tran done_rise when v(done)=0.5 rise=1
let complete = 1
if sel_rise12 < 0
  let complete = 0
end
if sel_fall12 < 0
  let complete = 0
end
if done_rise < 0
  let complete = 0
end

* per pair and code, read 100 ns ahead of the edge that samples ok_lo
let err_worst = 0
let check = 1
while check < 13
  let t_rise = -1
  meas tran t_rise when v(sel_hi)=0.5 rise=$&check
  let t_lo = t_rise - 1e-7
  let test_code = 999
  let itest_code = 0
  let e1 = -1
  let e2 = -1
  let e3 = -1
  meas tran test_code find test_error at=$&t_lo
  meas tran itest_code find itest at=$&t_lo
  meas tran e1 find v(en1) at=$&t_lo
  meas tran e2 find v(en2) at=$&t_lo
  meas tran e3 find v(en3) at=$&t_lo
  let pair = 100*(e1 gt 0.5) + 10*(e2 gt 0.5) + (e3 gt 0.5)
  let code = check - 1 - 4*floor((check - 1)/4)
  let itest_na = 1e9*itest_code
  echo "check $&check steers $&pair code $&code itest_na $&itest_na test_error_pct $&test_code"
  if abs(test_code) > err_worst
    let err_worst = abs(test_code)
  end
  let check = check + 1
end

let t_end = done_rise + 1e-6
let pass_level = -1
meas tran pass_level find v(pass) at=$&t_end
let done_level = -1
meas tran done_level find v(done) at=$&t_end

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
echo "sequence sel_hi_rise12 $&sel_rise12 sel_hi_fall12 $&sel_fall12 done_rise $&done_rise"
print err_pct pass
.endc
.end
