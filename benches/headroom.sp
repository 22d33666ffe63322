* ditvecmag saturation margin of the signal path at 1.4 uA, 0 to 90 degrees

.include fixture.sp

vdd vdd 0 {vdd}
i1 ch1 0 dc 0
i2 ch2 0 dc 0
.include normal_mode.sp
.include core_replica.sp

* The margin is VDS - VDSsat from the PSP model (its vsat), over the core and its copies,
* both input mirrors with their thick-oxide returns, and the output cascodes. A device that
* carries under 14 nA (1 % of the amplitude, as in the idle loop at 0 or 90 degrees, or the
* ICMP branch into the disabled comparator) has no saturation to keep and is skipped.
* The core is read through its replicas at the core's own net voltages, because the
* extracted core's devices are renumbered.
* Left out by design: bias, test DAC and comparator devices (off switches, logic and the
* held comparator node sit at VDS = 0 in normal mode) and the analog pad.
* The cascodes in the diode legs (XMC0, XMPCD, XMNC) are judged too. They leave saturation
* on purpose wherever their diode's own drain would lie above the copy's (low current, and
* Q above the return diode on the typical and fast corners), and the diode is then a plain
* one, so this figure means "every device saturated" only on the slow, cold corner.
.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
set margin = 1
set worst = none
set checked = 0
let deg = pi/180
foreach angle 0 45 90
  let c1 = 1.4e-6*cos($angle*deg)
  let c2 = 1.4e-6*sin($angle*deg)
  alter i1 dc = $&c1
  alter i2 dc = $&c2
  op

* core replicas at the core's own net voltages, then the same point again
  let at = v(vdd)
  alter vr_vdd dc = $&at
  foreach net p1 p2
    let at = v(xdut.xcore.$net)
    alter vr_$net dc = $&at
  end
  foreach net q1 q2 dc o1 o2 o3 n0 dm0
    let at = v(xdut.$net)
    alter vr_$net dc = $&at
  end
  op

  foreach device xrmb1 xrma1 xrm0 xrmc1 xrmb2 xrma2 xrmc2 xrmo1 xrmo2 xrmo3 xdut.xin1.xmpd xdut.xin1.xmpcd xdut.xin1.xmpo xdut.xin1.xmpc xdut.xin2.xmpd xdut.xin2.xmpcd xdut.xin2.xmpo xdut.xin2.xmpc xdut.xout.xmcd xdut.xout.xmc0 xdut.xout.xmca xdut.xout.xmcb xdut.xout.xmcc
    set full = "n.$device"
    let id = abs(@{$full}.nsg13_lv_pmos[ids])
    let vsat = @{$full}.nsg13_lv_pmos[vsat]
    if id > 14e-9
      let checked = $checked + 1
      set checked = $&checked
      if vsat < $margin
        set margin = $&vsat
        set worst = "$device at $angle degrees"
      end
    end
  end
  foreach device xdut.xin1.xmnd xdut.xin1.xmnc xdut.xin1.xmno xdut.xin2.xmnd xdut.xin2.xmnc xdut.xin2.xmno
    set full = "n.$device"
    let id = abs(@{$full}.nsg13_hv_nmos[ids])
    let vsat = @{$full}.nsg13_hv_nmos[vsat]
    if id > 14e-9
      let checked = $checked + 1
      set checked = $&checked
      if vsat < $margin
        set margin = $&vsat
        set worst = "$device at $angle degrees"
      end
    end
  end

* inversion coefficient from gm/ID, IC = (1/g - 1/2)^2 - 1/4 with g = gm n UT / ID
  foreach device xrmb1 xrma1 xrm0 xrmc1 xrmb2 xrma2 xrmc2
    set full = "n.$device"
    let id = abs(@{$full}.nsg13_lv_pmos[ids])
    let gm = @{$full}.nsg13_lv_pmos[gm]
    let n = 1 + @{$full}.nsg13_lv_pmos[gmb]/gm
    let ut = 8.617333e-5*@{$full}.nsg13_lv_pmos[tk]
    let g = gm*n*ut/max(id, 1e-15)
    let ic = (1/g - 0.5)^2 - 0.25
    let vsd_ut = @{$full}.nsg13_lv_pmos[vds]/ut
    echo "loop $angle deg $device id_na $&id ic $&ic vsd_ut $&vsd_ut"
  end
end

echo "least margin: $worst, over $checked device points"
let margin_mv = 1000*$margin
print margin_mv
.endc
.end
