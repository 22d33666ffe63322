* ditvecmag power-down and wake, PD pulsed three times, the last wake at 30 nA

.include fixture.sp

.param amplitude=100n
.param angle=45
.param i1_run={amplitude*cos(angle*3.14159265/180)}
.param i2_run={amplitude*sin(angle*3.14159265/180)}
.param i1_low={30n*cos(angle*3.14159265/180)}
.param i2_low={30n*sin(angle*3.14159265/180)}

vdd vdd 0 {vdd}
i1 ch1 0 dc {i1_run} pwl(0 {i1_run} 395u {i1_run} 396u {i1_low})
i2 ch2 0 dc {i2_run} pwl(0 {i2_run} 395u {i2_run} 396u {i2_low})

* logic pins low but PD, which is pulsed
* A long pulse for the parked currents, a short one that must still discharge the ready
* delay, and one in which the inputs fall to 30 nA.
ven1 en1 0 0
ven2 en2 0 0
vd0 d0 0 0
vd1 d1 0 0
vsel sel_hi 0 0
vcmpen cmp_en 0 0
vpd pd 0 0 pwl(0 0 10u 0 10.1u {vdd} 70u {vdd} 70.1u 0 220u 0 220.1u {vdd} 240u {vdd} 240.1u 0
+ 390u 0 390.1u {vdd} 420u {vdd} 420.1u 0)

* A step of at most 50 ns: at 200 ns and at 100 ns some tt runs stopped with too small a
* step on the pad's protection diodes as READY opened the outputs.
.tran 50n 620u 0 50n
.save i(vmeasout) i(vmeas1) i(vmeas2) i(vdd)

.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
run
let idd = -i(vdd) - i(vmeas1) - i(vmeas2)
let iout = i(vmeasout)

* parked currents at the end of the long pulse
* a measure that did not run leaves its failing value
let idd_pd = 1
let iout_pd = 1
let iout_pd_low = -1
meas tran idd_pd avg idd from=60u to=70u
meas tran iout_pd max iout from=60u to=70u
meas tran iout_pd_low min iout from=60u to=70u
if abs(iout_pd_low) > abs(iout_pd)
  let iout_pd = iout_pd_low
end
let idd_na = 1e9*idd_pd
let iout_na = 1e9*abs(iout_pd)

* running value before the first pulse
let iout_run = 0
meas tran iout_run avg iout from=5u to=10u

* each wake: final value over the last tenth of its window and largest value after the
* release; the post step reads the wake times from powerdown.txt over the same windows
compose windows values 70.1e-6 220e-6 240.1e-6 390e-6 420.1e-6 620e-6
compose peak values 100 100 100
compose final values 0 0 0
let k = 0
while k < 3
  let t_begin = windows[2*k]
  let t_end = windows[2*k + 1]
  let tail = t_end - 0.1*(t_end - t_begin)
  set t_begin = $&t_begin
  set t_end = $&t_end
  set tail = $&tail
  let level = 0
  let top = 1
  meas tran level avg iout from=$tail to=$t_end
  meas tran top max iout from=$t_begin to=$t_end
  let peak[k] = 100*(top/level - 1)
  let final[k] = level
  let k = k + 1
end

let peak_pct = peak[0]
if peak[1] > peak_pct
  let peak_pct = peak[1]
end
let peak_30n_pct = peak[2]
* each wake must end at the running value
let return_pct = 100*abs(final[0]/iout_run - 1)
let return_short_pct = 100*abs(final[1]/iout_run - 1)
print idd_na iout_na peak_pct peak_30n_pct return_pct return_short_pct
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt iout
.endc
.end
