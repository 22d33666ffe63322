* ditvecmag magnitude error over angle and amplitude, DAC off

.include fixture.sp

vdd vdd 0 {vdd}

i1 ch1 0 dc 0
i2 ch2 0 dc 0
.include normal_mode.sp

.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
set emax = 0
set e30 = 0
set e10 = 0
let deg = pi/180

foreach amp 1e-8 3e-8 1e-7 2e-7 5e-7 1e-6
  foreach angle 0 15 30 45 60 75 90
    let c1 = $amp*cos($angle*deg)
    let c2 = $amp*sin($angle*deg)
    alter i1 dc = $&c1
    alter i2 dc = $&c2
    op
    let signed = 100*(i(vmeasout)/sqrt(i(vmeas1)^2 + i(vmeas2)^2) - 1)
    let err = abs(signed)
    echo "point $amp $angle iout $&i(vmeasout) err $&err signed $&signed"
    if $amp < 2e-8
      if err > $e10
        set e10 = $&err
      end
    else
      if $amp < 5e-8
        if err > $e30
          set e30 = $&err
        end
      else
        if err > $emax
          set emax = $&err
        end
      end
    end
  end
end

* drain offsets at 45 degrees, stage by stage, and their sum
* The core and its copy are taken together at the output cascode, because the extracted
* core's devices are renumbered.
foreach amp 3e-8 1e-7 1e-6
  let c1 = $amp*cos(45*deg)
  alter i1 dc = $&c1
  alter i2 dc = $&c1
  op
  let pin1 = abs(@n.xdut.xin1.xmpo.nsg13_lv_pmos[ids])
  let pin2 = abs(@n.xdut.xin2.xmpo.nsg13_lv_pmos[ids])
  let ret1 = abs(@n.xdut.xin1.xmno.nsg13_hv_nmos[ids])
  let ret2 = abs(@n.xdut.xin2.xmno.nsg13_hv_nmos[ids])
  let copy = abs(@n.xdut.xout.xmca.nsg13_lv_pmos[ids])
  let pin_pct = 100*(sqrt(pin1^2 + pin2^2)/sqrt(i(vmeas1)^2 + i(vmeas2)^2) - 1)
  let return_pct = 100*(sqrt(ret1^2 + ret2^2)/sqrt(pin1^2 + pin2^2) - 1)
  let core_pct = 100*(copy/sqrt(ret1^2 + ret2^2) - 1)
  let output_pct = 100*(i(vmeasout)/copy - 1)
  let sum_pct = pin_pct + return_pct + core_pct + output_pct
  echo "offsets $amp pin_pct $&pin_pct return_pct $&return_pct core_and_copy_pct $&core_pct output_pct $&output_pct sum_pct $&sum_pct"
end

* zero input, then the pin leakage of the switched-off DAC
alter i1 dc = 0
alter i2 dc = 0
op
let iout_zero_na = 1e9*i(vmeasout)
let leak1 = @n.xdut.xdac.xu11.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xu12.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xu14.xma.nsg13_hv_nmos[ids]
let leak2 = @n.xdut.xdac.xu21.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xu22.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xu24.xma.nsg13_hv_nmos[ids]
let leak_na = 1e9*max(abs(leak1), abs(leak2))

let err_pct = $emax
let err_30n_pct = $e30
let err_10n_pct = $e10
print err_pct err_30n_pct err_10n_pct iout_zero_na leak_na
.endc
.end
