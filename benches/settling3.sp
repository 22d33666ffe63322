* ditvecmag three-input settling after amplitude steps along (1, 1, 1)

.include fixture3.sp

vdd vdd 0 {vdd}

* 1 uA down to 100 nA, up to 1.4 uA, down to 100 nA and back to 1 uA
.param high=577.35n low=57.735n top=808.29n
i1 ch1 0 pwl(0 {high} 40u {high} 40.1u {low} 100u {low} 100.1u {top} 160u {top} 160.1u {low} 220u {low} 220.1u {high} 280u {high})
i2 ch2 0 pwl(0 {high} 40u {high} 40.1u {low} 100u {low} 100.1u {top} 160u {top} 160.1u {low} 220u {low} 220.1u {high} 280u {high})
i3 ch3 0 pwl(0 {high} 40u {high} 40.1u {low} 100u {low} 100.1u {top} 160u {top} 160.1u {low} 220u {low} 220.1u {high} 280u {high})
ven3 en3 0 0
.include normal_mode.sp

.tran 20n 280u
.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
run
let iout = i(vmeasout)
set wr_singlescale
set wr_vecnames
wrdata settling3.txt iout
.endc
.end
