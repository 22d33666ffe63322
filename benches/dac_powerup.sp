* ditvecmag test DAC gate line after a supply ramp, enables low

.include fixture.sp

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
i1 ch1 0 dc 212.13n
i2 ch2 0 dc 212.13n
.include normal_mode.sp

* as in the start-up bench, every node starts at 0 V and the pad supply ramps with VDD
.ic v(pad)=0.5
.tran 200n 1.5m 0 1u uic
.save v(xdut.xdac.g)

.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
let supply_pwl = @vdd[pwl]
let ramp_end = supply_pwl[2]
let pad_pwl = @viovdd[pwl]
let io_end = pad_pwl[1]
alter @viovdd[pwl] = [ 0 0 $&ramp_end $&io_end ]
run

* 0.87 mV of gate is 1 % of a cell's current at the cells' gm/ID of 11.5 /V
let g = v(xdut.xdac.g)
let last = length(g) - 1
let deviation = abs(g - g[last])
* a measure that did not run leaves a failing value
let settle_time = -1
meas tran settle_time when deviation=0.87e-3 fall=last
let settle_us = 1e6*settle_time
print settle_us
.endc
.end
