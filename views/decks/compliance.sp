* ditvecmag Iout against the voltage at IOUT, 1 uA at 45 degrees, transistors

.include {{header}}
.include {{netlist}}
.include {{fixture}}

vdd vdd 0 {{vdd}}
i1 ch1 0 dc 707.1n
i2 ch2 0 dc 707.1n
.include {{root}}/benches/normal_mode.sp

* holds the load diode's node, and so IOUT, at the swept level
vforce dload 0 dc 0

.control
{{preload}}
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
foreach level {{levels}}
  alter vforce dc = $level
  op
  echo "level $level $&i(vmeasout)"
end
echo "compliance done"
.endc
.end
