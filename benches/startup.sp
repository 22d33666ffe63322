* ditvecmag start-up after a supply ramp, 300 nA at 45 degrees

.include fixture.sp

.param ramp_us=10
.param ramp={ramp_us*1e-6} stop={ramp_us*1e-6 + 150e-6}
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
i1 ch1 0 dc 212.13n
i2 ch2 0 dc 212.13n
.include normal_mode.sp

* The operating point is steered to the running bias, as a reference for the ramped run.
.nodeset v(xdut.vbn)=0.12 v(xdut.vbp)={vdd-0.4}
.tran 50n {stop} 0 200n
.save i(vmeasout) i(vmeas1) i(vmeas2) @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]

.control
op
let bias_running = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
echo "running bias $&bias_running"
set bias_running = $&bias_running

run
let iout = i(vmeasout)
let last = length(iout) - 1
let magnitude = sqrt(i(vmeas1)[last]^2 + i(vmeas2)[last]^2)
let final_err_pct = 100*abs(iout[last]/magnitude - 1)
let bias_end = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
let bias_dev_pct = 100*abs(bias_end[last]/$bias_running - 1)
print final_err_pct bias_dev_pct
set wr_singlescale
set wr_vecnames
wrdata startup.txt iout
.endc
.end
