* ditvecmag three-input error along (1, 1, 1) at 300 nA, one mismatch sample a run

.include fixture3.sp

vdd vdd 0 {vdd}
i1 ch1 0 dc 173.21n
i2 ch2 0 dc 173.21n
i3 ch3 0 dc 173.21n
ven3 en3 0 0
.include normal_mode.sp

.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
op
let err_pct = 100*(i(vmeasout)/sqrt(i(vmeas1)^2 + i(vmeas2)^2 + i(vmeas3)^2) - 1)
print err_pct
.endc
.end
