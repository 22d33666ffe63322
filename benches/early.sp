* ditvecmag Early voltage of every loop and mirror device at 300 nA and 45 degrees

.include fixture.sp

vdd vdd 0 {vdd}
i1 ch1 0 dc 212.13n
i2 ch2 0 dc 212.13n
.include normal_mode.sp
.include core_replica.sp

* VA = ID/gds at each device's own bias, printed with its VDS
.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
op

* core replicas at the core's own net voltages, then the same point again
let at_vdd = v(vdd)
let at_p1 = v(xdut.xcore.p1)
let at_p2 = v(xdut.xcore.p2)
let at_n0 = v(xdut.xcore.n0)
let at_q1 = v(xdut.q1)
let at_q2 = v(xdut.q2)
let at_dc = v(xdut.dc)
let at_o1 = v(xdut.o1)
let at_o2 = v(xdut.o2)
let at_o3 = v(xdut.o3)
alter vr_vdd dc = $&at_vdd
alter vr_p1 dc = $&at_p1
alter vr_p2 dc = $&at_p2
alter vr_n0 dc = $&at_n0
alter vr_q1 dc = $&at_q1
alter vr_q2 dc = $&at_q2
alter vr_dc dc = $&at_dc
alter vr_o1 dc = $&at_o1
alter vr_o2 dc = $&at_o2
alter vr_o3 dc = $&at_o3
op

foreach device xrmb1 xrma1 xrm0 xrmc1 xrmo1 xdut.xin1.xmpd xdut.xin1.xmpo xdut.xin1.xmpc xdut.xout.xmcd xdut.xout.xmca
  set full = "n.$device"
  let id = abs(@{$full}.nsg13_lv_pmos[ids])
  let va = id/@{$full}.nsg13_lv_pmos[gds]
  let vds = @{$full}.nsg13_lv_pmos[vds]
  echo "early $device pmos id_na $&id vds $&vds va $&va"
end
foreach device xdut.xin1.xmnd xdut.xin1.xmno
  set full = "n.$device"
  let id = abs(@{$full}.nsg13_hv_nmos[ids])
  let va = id/@{$full}.nsg13_hv_nmos[gds]
  let vds = @{$full}.nsg13_hv_nmos[vds]
  echo "early $device hv_nmos id_na $&id vds $&vds va $&va"
end
let va_mc1 = abs(@n.xrmc1.nsg13_lv_pmos[ids])/@n.xrmc1.nsg13_lv_pmos[gds]
let va_return = abs(@n.xdut.xin1.xmno.nsg13_hv_nmos[ids])/@n.xdut.xin1.xmno.nsg13_hv_nmos[gds]
print va_mc1 va_return
.endc
.end
