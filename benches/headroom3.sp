* ditvecmag three-input saturation margin at 1.4 uA along each axis and along (1, 1, 1)

.include fixture3.sp

vdd vdd 0 {vdd}
i1 ch1 0 dc 0
i2 ch2 0 dc 0
i3 ch3 0 dc 0
ven3 en3 0 0
.include normal_mode.sp
.include signal_replica.sp

* The margin is VDS - VDSsat (PSP's vsat) over the same devices as the two-input headroom
* bench, read on replicas that follow the top's nets, and a device under 14 nA (1 % of the
* amplitude, an idle loop) is skipped. Its cascodes in the diode legs leave saturation on
* purpose away from the slow, cold corner.
.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
set margin = 1
set worst = none
set checked = 0
compose a1 values 1.4e-6 0 0 0.80829e-6
compose a2 values 0 1.4e-6 0 0.80829e-6
compose a3 values 0 0 1.4e-6 0.80829e-6
set names = ( axis1 axis2 axis3 diagonal )
let case = 0
while case < 4
  let c1 = a1[case]
  let c2 = a2[case]
  let c3 = a3[case]
  alter i1 dc = $&c1
  alter i2 dc = $&c2
  alter i3 dc = $&c3
  let index = case + 1
  set name = $names[$&index]
  op

  foreach device xr_xcore_xmb1 xr_xcore_xma1 xr_xcore_xmc1 xr_xcore_xmb2 xr_xcore_xma2 xr_xcore_xmc2 xr_xcore_xmb3 xr_xcore_xma3 xr_xcore_xmc3 xr_xcore_xm0 xr_xcore_xmo1 xr_xcore_xmo2 xr_xcore_xmo3 xr_xin1_xmpd xr_xin1_xmpcd xr_xin1_xmpo xr_xin1_xmpc xr_xin2_xmpd xr_xin2_xmpcd xr_xin2_xmpo xr_xin2_xmpc xr_xin3_xmpd xr_xin3_xmpcd xr_xin3_xmpo xr_xin3_xmpc xr_xout_xmcd xr_xout_xmc0 xr_xout_xmca xr_xout_xmcb xr_xout_xmcc
    set full = "n.$device"
    let id = abs(@{$full}.nsg13_lv_pmos[ids])
    let vsat = @{$full}.nsg13_lv_pmos[vsat]
    if id > 14e-9
      let checked = $checked + 1
      set checked = $&checked
      if vsat < $margin
        set margin = $&vsat
        set worst = "$device along $name"
      end
    end
  end
  foreach device xr_xin1_xmnd xr_xin1_xmnc xr_xin1_xmno xr_xin2_xmnd xr_xin2_xmnc xr_xin2_xmno xr_xin3_xmnd xr_xin3_xmnc xr_xin3_xmno
    set full = "n.$device"
    let id = abs(@{$full}.nsg13_hv_nmos[ids])
    let vsat = @{$full}.nsg13_hv_nmos[vsat]
    if id > 14e-9
      let checked = $checked + 1
      set checked = $&checked
      if vsat < $margin
        set margin = $&vsat
        set worst = "$device along $name"
      end
    end
  end
  let case = case + 1
end

* every case must have judged its devices, or the margin prints as -1000 mV
echo "least margin: $worst, over $checked device points"
let margin_mv = 1000*$margin
if $checked < 40
  let margin_mv = -1000
end
print margin_mv
.endc
.end
