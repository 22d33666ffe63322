* ditvecmag supply current at 1 uA and 45 degrees, pin currents excluded

.include fixture.sp

vdd vdd 0 {vdd}
i1 ch1 0 dc 707.1n
i2 ch2 0 dc 707.1n
.include normal_mode.sp

* A transient, so that a bias stuck in an operating point that is not a steady state shows.
.tran 50n 40u
.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
run
let idd = -i(vdd) - i(vmeas1) - i(vmeas2)
* a measure that did not run leaves this failing value
let idd_avg = 1
meas tran idd_avg avg idd from=30u to=40u
let idd_ua = 1e6*idd_avg
print idd_ua
.endc
.end
