* tlcore alone: vector-length error at 45 degrees, 30 nA to 1 uA

.include ../cells/tlcore.sp

vdd vdd 0 {vdd}
xcore vdd q1 q2 q3 dc o1 o2 o3 n0 n0 tlcore

* third input idle: Q3 tied to VDD, which holds MC3 off and sinks nothing from Q3
vmeas3 q3 vdd 0

* test currents sunk at Q1 and Q2 through 1 GOhm and 0.5 pF, measured at the ports
vmeas1 q1 ch1 0
vmeas2 q2 ch2 0
i1 ch1 0 dc 0
i2 ch2 0 dc 0
rch1 ch1 0 1g
rch2 ch2 0 1g
cch1 ch1 0 0.5p
cch2 ch2 0 0.5p

* DC held low, the copies' drains 0.3 V below VDD, M0 a plain diode
vdc dc 0 0.2
vmeasout o1 ocopy 0
vcopy ocopy 0 {vdd - 0.3}
vcopy2 o2 ocopy 0
vcopy3 o3 ocopy 0

.control
set num_threads=1
set emax = 0
foreach amp 3e-8 5e-8 1e-7 2e-7 5e-7 1e-6
  let each = $amp/sqrt(2)
  alter i1 dc = $&each
  alter i2 dc = $&each
  op
  let err = 100*abs(i(vmeasout)/sqrt(i(vmeas1)^2 + i(vmeas2)^2) - 1)
  echo "point $amp iout $&i(vmeasout) i3 $&i(vmeas3) err $&err"
  if err > $emax
    set emax = $&err
  end
end
let err_pct = $emax
print err_pct
.endc
.end
