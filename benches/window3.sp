* ditvecmag test window for the pairs with channel 3, one code, held static in test mode

.include fixture3.sp

.param code=0 pair=13

vdd vdd 0 {vdd}
i1 ch1 0 dc 0
i2 ch2 0 dc 0
i3 ch3 0 dc 0
ven1 en1 0 {vdd*(23 - pair)/10}
ven2 en2 0 {vdd*(pair - 13)/10}
ven3 en3 0 {vdd}
vd0 d0 0 {vdd*(code - 2*floor(code/2))}
vd1 d1 0 {vdd*floor(code/2)}
vcmpen cmp_en 0 {vdd}
vpd pd 0 0

* trip currents
* One DC sweep of ctl holds SEL_HI low up to 1 and high from 1.2, while a bench current of
* 24 nA a unit of the code times the probe line is sunk from ICMP, the net between the
* output mirror, the DAC and the comparator. CMP flips where that current equals ICMP less
* IREF: falling on the low reference as the probe rises from -0.1 to 0.9, and rising on
* the high one as it falls from 0.9 to -0.9.
vctl ctl 0 0
bsel sel_hi 0 v = {vdd}*pwl(v(ctl), 0, 0, 1, 0, 1.2, 1, 3, 1)
bprobe xdut.icmp 0 i = {(1 + 2*code)*24n}*pwl(v(ctl), 0, -0.1, 1, 0.9, 1.2, 0.9, 3, -0.9)
vscale scale 0 {(1 + 2*code)*24n}

.save v(cmp) v(vdd) v(scale)
.nodeset v(xdut.ready)={vdd} v(xdut.pren)={vdd}

* KLU takes about a fifth off the sweep's time, and the operating point at its start gives
* up Newton after 40 iterations for the gmin stepping that it always needs here.
.options klu itl1=40

.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
dc vctl 0 3 0.01

* The sweep's step is 0.24 nA a unit of the code, 0.1 to 0.26 % of IREF, and each trip
* reads as the middle of its step. That adds under 0.08 % in quadrature to the margins'
* sigma of about 1 %.
* The difference of the two trips is the high group's 3 cells in 23 of Itest, so the low
* reference is 31/3 of it and the high one 34/3. That carries the high group's own
* mismatch into the margins as a scale error near 1 % of their value.
* A trip that is not found stops the run, so no margin is printed.
let half = v(vdd)[0]/2
meas dc ctl_lo when v(cmp)=$&half fall=1 to=1
meas dc ctl_hi when v(cmp)=$&half rise=1 from=1.2
let trip_lo = v(scale)[0]*(ctl_lo - 0.1)
let trip_hi = v(scale)[0]*(0.9 - (ctl_hi - 1.2))
let high_group = trip_lo - trip_hi
let margin_lo_pct = 100*trip_lo/(high_group*31/3)
let margin_hi_pct = -100*trip_hi/(high_group*34/3)
echo "trips icmp_less_iref_lo $&trip_lo icmp_less_iref_hi $&trip_hi high_group $&high_group"
print margin_lo_pct margin_hi_pct
.endc
.end
