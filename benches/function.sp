* ditvecmag whole circuit, inputs rotating from 0 to 90 degrees at 300 nA

.include fixture.sp

vdd vdd 0 {vdd}

* The angle turns at an even rate from 0 to 90 degrees between 20 us and 200 us.
.param amplitude=300n
b1 ch1 0 i = {amplitude}*cos(pi/2*min(max((time - 20u)/180u, 0), 1))
b2 ch2 0 i = {amplitude}*sin(pi/2*min(max((time - 20u)/180u, 0), 1))
.include normal_mode.sp

.tran 50n 220u 0 200n
.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
run
let iout = i(vmeasout)
let error = 100*(iout/sqrt(i(vmeas1)^2 + i(vmeas2)^2) - 1)
let error_abs = abs(error)

* Iout against angle
let angle = 0
while angle <= 90
  let at = 20e-6 + 2e-6*angle
  let iout_angle = 0
  let error_angle = 999
  meas tran iout_angle find iout at=$&at
  meas tran error_angle find error at=$&at
  let iout_angle_na = 1e9*iout_angle
  echo "angle $&angle iout_na $&iout_angle_na error_pct $&error_angle"
  let angle = angle + 10
end
* a measure that did not run leaves this failing value
let err_pct = 999
meas tran err_pct max error_abs from=15u to=220u
print err_pct
set wr_singlescale
set wr_vecnames
wrdata function.txt iout error
.endc
.end
