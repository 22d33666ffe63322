* ditvecmag three-input magnitude error over the octant, DAC off

.include fixture3.sp

vdd vdd 0 {vdd}
ven3 en3 0 0
.include normal_mode.sp

* one amplitude line, from 30 nA to 1 uA, shared by the three channels
* Each direction is one DC sweep of vamp (in uA), so every point starts from its
* neighbour's solution rather than from a fresh operating point.
vamp amp 0 0
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 0
b1 ch1 0 i = 1e-6*v(amp)*v(k1)
b2 ch2 0 i = 1e-6*v(amp)*v(k2)
b3 ch3 0 i = 1e-6*v(amp)*v(k3)

.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
let deg = pi/180
set emax = 0
set e30 = 0
set points = 0

* theta turns from channel 1 to channel 2, phi lifts towards channel 3; at phi = 90
* every theta is the same direction, so it is run once
foreach phi 0 15 30 45 60 75 90
  foreach theta 0 15 30 45 60 75 90
    if ($phi < 90) or ($theta = 0)
      let k1 = cos($theta*deg)*cos($phi*deg)
      let k2 = sin($theta*deg)*cos($phi*deg)
      let k3 = sin($phi*deg)
      alter vk1 dc = $&k1
      alter vk2 dc = $&k2
      alter vk3 dc = $&k3
      dc vamp 0.03 1.0 0.01
      let signed = 100*(i(vmeasout)/sqrt(i(vmeas1)^2 + i(vmeas2)^2 + i(vmeas3)^2) - 1)
      let err = abs(signed)
      let e_low = err[0]
      let e_range = vecmax(err[7,97])
      let s_low = signed[0]
      let s_top = signed[97]
      echo "direction $theta $phi err_30n $&s_low err_1u $&s_top worst_100n_1u $&e_range"
      if e_low > $e30
        set e30 = $&e_low
      end
      if e_range > $emax
        set emax = $&e_range
      end
      let points = $points + length(err)
      set points = $&points
    end
  end
end

* a run that stopped early has too few points and prints errors of 999 %
let err_pct = $emax
let err_30n_pct = $e30
let points = $points
if points < 43*98
  let err_pct = 999
  let err_30n_pct = 999
end
print err_pct err_30n_pct points
.endc
.end
