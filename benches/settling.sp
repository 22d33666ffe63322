* ditvecmag settling after amplitude steps at 45 degrees

.include fixture.sp

vdd vdd 0 {vdd}

* 1 uA down to 100 nA, up to 1.4 uA, down to 100 nA and back to 1 uA
.param high=707.1n low=70.71n top=989.9n
i1 ch1 0 pwl(0 {high} 40u {high} 40.1u {low} 100u {low} 100.1u {top} 160u {top} 160.1u {low} 220u {low} 220.1u {high} 280u {high})
i2 ch2 0 pwl(0 {high} 40u {high} 40.1u {low} 100u {low} 100.1u {top} 160u {top} 160.1u {low} 220u {low} 220.1u {high} 280u {high})
.include normal_mode.sp

.tran 20n 280u
.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
run
let iout = i(vmeasout)
set wr_singlescale
set wr_vecnames
wrdata settling.txt iout
.endc
.end
