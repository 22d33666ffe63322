* ditvecmag test window at code 0, held static in test mode

.include fixture.sp

vdd vdd 0 {vdd}
i1 ch1 0 dc 0
i2 ch2 0 dc 0
ven1 en1 0 {vdd}
ven2 en2 0 {vdd}
vd0 d0 0 0
vd1 d1 0 0
vsel sel_hi 0 0
vcmpen cmp_en 0 {vdd}
.nodeset v(xdut.vbn)=0.12 v(xdut.vbp)={vdd-0.4}

* Iout, the same unit as ICMP, against the reference that the comparator's input diode
* takes. The comparator decides at a rail, so its own copy of the reference is not in
* these margins.
.control
op
let iref_lo = abs(@n.xdut.xcmp.xmm1.nsg13_lv_pmos[ids])
let margin = 100*(i(vmeasout)/iref_lo - 1)
set low = $&margin
alter vsel dc = $&v(vdd)
op
let iref_hi = abs(@n.xdut.xcmp.xmm1.nsg13_lv_pmos[ids])
let margin_hi_pct = 100*(1 - i(vmeasout)/iref_hi)
let margin_lo_pct = $low
print margin_lo_pct margin_hi_pct
.endc
.end
