* ditvecmag Iout along (1, 1, 1) on the transistors, for the model's comparison

.include {{header}}
.include {{netlist}}
.include {{root}}/benches/fixture3.sp

vdd vdd 0 {{vdd}}
i1 ch1 0 dc 0
i2 ch2 0 dc 0
i3 ch3 0 dc 0
ven3 en3 0 0
.include {{root}}/benches/normal_mode.sp

.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
foreach amp {{amplitudes}}
  let c1 = $amp/sqrt(3)
  alter i1 dc = $&c1
  alter i2 dc = $&c1
  alter i3 dc = $&c1
  op
  echo "point3 $amp $&i(vmeas1) $&i(vmeas2) $&i(vmeas3) $&i(vmeasout)"
end
echo "points3 done"
.endc
.end
