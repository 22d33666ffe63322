* ditvecmag amplitude steps at 45 degrees, 1 uA to 100 nA and back, transistors or view

.include {{header}}
.include {{netlist}}
.include {{fixture}}

vdd vdd 0 {{vdd}}
.param high=707.1n low=70.71n
i1 ch1 0 pwl(0 {high} 40u {high} 40.1u {low} 100u {low} 100.1u {high} 160u {high})
i2 ch2 0 pwl(0 {high} 40u {high} 40.1u {low} 100u {low} 100.1u {high} 160u {high})
.include {{root}}/benches/normal_mode.sp

.tran 20n 160u
.control
{{preload}}
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
run
let iout = i(vmeasout)
set wr_singlescale
set wr_vecnames
wrdata {{output}} iout
echo "step done"
.endc
.end
