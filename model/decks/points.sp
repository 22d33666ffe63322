* ditvecmag Iout at 45 degrees on the transistors, for the model's comparison

.include {{header}}
.include {{netlist}}
.include {{root}}/benches/fixture.sp

vdd vdd 0 {{vdd}}
i1 ch1 0 dc 0
i2 ch2 0 dc 0
.include {{root}}/benches/normal_mode.sp

.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
foreach amp {{amplitudes}}
  let c1 = $amp*cos(pi/4)
  alter i1 dc = $&c1
  alter i2 dc = $&c1
  op
  echo "point $amp $&i(vmeas1) $&i(vmeas2) $&i(vmeasout)"
  echo "stage $amp $&@n.xdut.xin1.xmpo.nsg13_lv_pmos[ids] $&@n.xdut.xin1.xmno.nsg13_hv_nmos[ids] $&@n.xdut.xout.xmca.nsg13_lv_pmos[ids]"
  echo "nodes $amp $&v(in1) $&v(xdut.xin1.a) $&v(xdut.xin1.r) $&v(xdut.q1) $&v(xdut.dc) $&v(xdut.o1) $&v(xdut.vbcp) $&v(xdut.vbcd) $&v(xdut.vbci) $&v(iout)"
end
echo "points done"
.endc
.end
