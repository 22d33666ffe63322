* ditvecmag start-up after a supply ramp, 300 nA unless set, at 45 or 0 degrees

.include fixture.sp

.param ramp_us=10
.param angle=45
.param amplitude=300n
.param ramp={ramp_us*1e-6} stop={ramp_us*1e-6 + 150e-6}
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
i1 ch1 0 dc {amplitude*cos(angle*3.14159265/180)}
i2 ch2 0 dc {amplitude*sin(angle*3.14159265/180)}
.include normal_mode.sp

* The supplies start at 0 V, so the ramped run starts from every node at 0 V (uic) rather
* than from an operating point. The separate operating point at full supply gives the
* running bias that the ramped run must reach.
* The pad node starts at the tester's level, as it would on a tester that is already
* connected; from 0 V its protection diodes stop the time step on the fast corner.
.ic v(pad)=0.5
.tran 50n {stop} 0 200n uic
.save i(vmeasout) i(vmeas1) i(vmeas2) @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]

.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
op
let bias_running = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
echo "running bias $&bias_running"
set bias_running = $&bias_running

* the pad supply ramps with VDD, because every node starts at 0 V
let supply_pwl = @vdd[pwl]
let ramp_end = supply_pwl[2]
let pad_pwl = @viovdd[pwl]
let io_end = pad_pwl[1]
alter @viovdd[pwl] = [ 0 0 $&ramp_end $&io_end ]
let range_start = ramp_end*1.08/supply_pwl[3]
if range_start > ramp_end
  let range_start = ramp_end
end
set range_start = $&range_start
run
let iout = i(vmeasout)
let last = length(iout) - 1
let magnitude = sqrt(i(vmeas1)[last]^2 + i(vmeas2)[last]^2)
let final_err_pct = 100*abs(iout[last]/magnitude - 1)
* Iout's largest value above its final value, over the whole run and from the moment the
* ramp passes 1.08 V, the bottom of the supply range
let peak_ramp_pct = 100*(vecmax(iout)/iout[last] - 1)
let iout_top = -1
meas tran iout_top max i(vmeasout) from=$range_start
let peak_pct = 100*(iout_top/iout[last] - 1)
let bias_end = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
let bias_dev_pct = 100*abs(bias_end[last]/$bias_running - 1)
print final_err_pct bias_dev_pct peak_pct peak_ramp_pct
set wr_singlescale
set wr_vecnames
wrdata startup.txt iout
.endc
.end
