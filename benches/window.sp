* ditvecmag test window at one code, held static in test mode

.include fixture.sp

.param code=0

vdd vdd 0 {vdd}
i1 ch1 0 dc 0
i2 ch2 0 dc 0
ven1 en1 0 {vdd}
ven2 en2 0 {vdd}
vd0 d0 0 {vdd*(code - 2*floor(code/2))}
vd1 d1 0 {vdd*floor(code/2)}
vsel sel_hi 0 0
vcmpen cmp_en 0 {vdd}
vpd pd 0 0

* ICMP is the drain current of its output cascode and IREF the sum over the reference's
* output cascodes, both flowing at the comparator's input node. The comparator itself
* adds only the leakage of its idle follower to these margins.
.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0

op
let icmp = abs(@n.xdut.xout.xmcc.nsg13_lv_pmos[ids])
let iref = @n.xdut.xdac.xur1.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xur2.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xur4.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xuh1.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xuh2.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xuh4.xma.nsg13_hv_nmos[ids]
let margin = 100*(icmp/iref - 1)
set low = $&margin
set cmp_low = $&v(cmp)
set node_low = $&v(xdut.icmp)

alter vsel dc = $&v(vdd)
op
let icmp = abs(@n.xdut.xout.xmcc.nsg13_lv_pmos[ids])
let iref = @n.xdut.xdac.xur1.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xur2.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xur4.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xuh1.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xuh2.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xuh4.xma.nsg13_hv_nmos[ids]
let margin_hi_pct = 100*(1 - icmp/iref)
let margin_lo_pct = $low

* a decision against the sign of its margin counts as an error
let vmid = v(vdd)/2
let decision_errors = 0
if ($low > 0) ne ($cmp_low > vmid)
  let decision_errors = decision_errors + 1
end
if (margin_hi_pct > 0) ne (v(cmp) < vmid)
  let decision_errors = decision_errors + 1
end
echo "node_v low $node_low high $&v(xdut.icmp)"
print margin_lo_pct margin_hi_pct decision_errors
.endc
.end
