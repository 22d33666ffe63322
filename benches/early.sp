* ditvecmag Early voltage of every loop and mirror device at 300 nA and 45 degrees

.include fixture.sp

vdd vdd 0 {vdd}
i1 ch1 0 dc 212.13n
i2 ch2 0 dc 212.13n
.include normal_mode.sp

* VA = ID/gds at each device's own bias, printed with its VDS
.control
op
foreach device xcore.xmb1 xcore.xma1 xcore.xm0 xcore.xmc1 xin1.xmpd xin1.xmpo xout.xmcp
  set full = "n.xdut.$device"
  let id = abs(@{$full}.nsg13_lv_pmos[ids])
  let va = id/@{$full}.nsg13_lv_pmos[gds]
  let vds = @{$full}.nsg13_lv_pmos[vds]
  echo "early $device pmos id_na $&id vds $&vds va $&va"
end
foreach device xin1.xmcd xin1.xmnd xin1.xmco xin1.xmno xout.xmcd xout.xmnd xout.xmca xout.xmna
  set full = "n.xdut.$device"
  let id = abs(@{$full}.nsg13_lv_nmos[ids])
  let va = id/@{$full}.nsg13_lv_nmos[gds]
  let vds = @{$full}.nsg13_lv_nmos[vds]
  echo "early $device nmos id_na $&id vds $&vds va $&va"
end
let va_mc1 = abs(@n.xdut.xcore.xmc1.nsg13_lv_pmos[ids])/@n.xdut.xcore.xmc1.nsg13_lv_pmos[gds]
print va_mc1
.endc
.end
