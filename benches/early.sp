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
let at = v(vdd)
alter vr_vdd dc = $&at
foreach net p1 p2
  let at = v(xdut.xcore.$net)
  alter vr_$net dc = $&at
end
foreach net q1 q2 dc o1 o2 o3 n0 dm0
  let at = v(xdut.$net)
  alter vr_$net dc = $&at
end
op

foreach device xrmb1 xrma1 xrm0 xrmc1 xrmo1 xdut.xin1.xmpd xdut.xin1.xmpcd xdut.xin1.xmpo xdut.xin1.xmpc xdut.xout.xmcd xdut.xout.xmc0 xdut.xout.xmca
  set full = "n.$device"
  let id = abs(@{$full}.nsg13_lv_pmos[ids])
  let va = id/@{$full}.nsg13_lv_pmos[gds]
  let vds = @{$full}.nsg13_lv_pmos[vds]
  echo "early $device pmos id_na $&id vds $&vds va $&va"
end
foreach device xdut.xin1.xmnd xdut.xin1.xmnc xdut.xin1.xmno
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
