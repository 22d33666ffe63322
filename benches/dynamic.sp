* ditvecmag dynamic error of turning inputs

.include fixture.sp

vdd vdd 0 {vdd}

* A turn of 90 degrees at rpm takes 15/rpm seconds. With through = 0 the inputs rest on the
* axis at 0 degrees and turn to 90. With through = 1 they turn from 45 degrees through the
* axis to -45, and the channel that crosses it is mirrored, so IN2 falls to zero and rises again.
.param amplitude=300n rpm=83.33k through=0
.param turn={15/rpm} step={turn/90} hold={5*step} stop={hold + 1.3*turn + 20u}
.param start_deg={45*through} sense={1 - 2*through}

* The clock is the time in the transient and the swept value in the DC run, so that the
* static error of each angle lands on the transient's time scale. The DC run takes every
* whole degree, so the cusp of the mirrored channel's static error at the axis is a point
* of it.
vclock clock 0 dc 0 pwl(0 0 {stop} {stop})
bangle angle 0 v = {start_deg} + {90*sense}*min(max((v(clock) - {hold})/{turn}, 0), 1)
b1 ch1 0 i = {amplitude}*abs(cos(pi/180*v(angle)))
b2 ch2 0 i = {amplitude}*abs(sin(pi/180*v(angle)))
.include normal_mode.sp

* conditions, echoed for the datasheet's curve
vamplitude condition_amplitude 0 {amplitude}
vkrpm condition_krpm 0 {rpm/1000}
vthrough condition_through 0 {through}

.dc vclock 0 {stop + step} {step}
* A thousandth of the turn as the largest step holds the peak within 0.01 % of a run with
* steps ten times finer.
.tran {turn/4000} {stop} 0 {turn/1000}
.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
set polydegree=1
run

* static error at each angle
setplot dc1
let static = 100*(i(vmeasout)/sqrt(i(vmeas1)^2 + i(vmeas2)^2) - 1)

setplot tran1
let iout = i(vmeasout)
let error = 100*(iout/sqrt(i(vmeas1)^2 + i(vmeas2)^2) - 1)
let static = interpolate(dc1.static)
let dynamic = error - static
let error_abs = abs(error)
let dynamic_abs = abs(dynamic)

* a measure that did not run leaves these failing values
let dynamic_pct = 999
let dynamic_max_pct = 999
let dynamic_min_pct = -999
let err_pct = 999
meas tran dynamic_pct max dynamic_abs
meas tran dynamic_max_pct max dynamic
meas tran dynamic_min_pct min dynamic
meas tran err_pct max error_abs
print dynamic_pct dynamic_max_pct dynamic_min_pct err_pct
let amplitude = v(condition_amplitude)[0]
let rpm = 1000*v(condition_krpm)[0]
let through = v(condition_through)[0]
echo "conditions amplitude $&amplitude rpm $&rpm through $&through"
set wr_singlescale
set wr_vecnames
wrdata dynamic.txt v(angle) iout error static dynamic
.endc
.end
