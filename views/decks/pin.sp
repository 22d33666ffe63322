* ditvecmag input pin admittance at 45 degrees, transistors

.include {{header}}
.include {{netlist}}
.include {{fixture}}

vdd vdd 0 {{vdd}}
i1 ch1 0 dc 0 ac 1n
i2 ch2 0 dc 0
.include {{root}}/benches/normal_mode.sp

.control
{{preload}}
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
foreach channel {{channel_currents}}
  alter i1 dc = $channel
  alter i2 dc = $channel
  ac lin 1 10k 10k
  let admittance = -i(vmeas1)/v(in1)
  let conductance = real(admittance)
  let capacitance = imag(admittance)/(2*pi*10e3)
  echo "admittance $channel $&conductance $&capacitance"
end
echo "pin done"
.endc
.end
