* ditvecmag Iout over the supply range at 300 nA and 45 degrees

.include fixture.sp

vdd vdd 0 {vdd}
i1 ch1 0 dc 212.13n
i2 ch2 0 dc 212.13n
.include normal_mode.sp

.dc vdd 1.08 1.32 0.01
.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
run
let iout = i(vmeasout)
let change_pct = 100*(vecmax(iout) - vecmin(iout))/mean(iout)
print change_pct
.endc
.end
