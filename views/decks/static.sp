* ditvecmag operating points over amplitude and angle, transistors or view

.include {{header}}
.include {{netlist}}
.include {{fixture}}

vdd vdd 0 {{vdd}}
i1 ch1 0 dc 0
i2 ch2 0 dc 0
.include {{root}}/benches/normal_mode.sp

.control
{{preload}}
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
foreach amp {{amplitudes}}
  foreach angle {{angles}}
    let c1 = $amp*cos($angle*pi/180)
    let c2 = $amp*sin($angle*pi/180)
    alter i1 dc = $&c1
    alter i2 dc = $&c2
    op
    let idd = -i(vdd) - i(vmeas1) - i(vmeas2)
    echo "point $amp $angle $&i(vmeas1) $&i(vmeas2) $&i(vmeasout) $&i(vtester) $&v(in1) $&v(in2) $&idd"
  end
end
echo "static done"
.endc
.end
