* ditvecmag saturation margin of the signal path at 1.4 uA, 0 to 90 degrees

.include fixture.sp

vdd vdd 0 {vdd}
i1 ch1 0 dc 0
i2 ch2 0 dc 0
.include normal_mode.sp

* The margin is VDS - VDSsat from the PSP model (its vsat), over the core, both input
* mirrors and the output mirror. A device that carries under 14 nA (1 % of the amplitude,
* as in the idle loop at 0 or 90 degrees) has no saturation to keep and is skipped.
* Left out by design: bias, test DAC and comparator devices (off switches, logic and the
* held comparator node sit at VDS = 0 in normal mode) and the analog pad.
.control
set margin = 1
let deg = pi/180
foreach angle 0 45 90
  let c1 = 1.4e-6*cos($angle*deg)
  let c2 = 1.4e-6*sin($angle*deg)
  alter i1 dc = $&c1
  alter i2 dc = $&c2
  op
  foreach device xcore.xmb1 xcore.xma1 xcore.xm0 xcore.xmc1 xcore.xmb2 xcore.xma2 xcore.xmc2 xin1.xmpd xin1.xmpo xin2.xmpd xin2.xmpo xout.xmcp
    set full = "n.xdut.$device"
    let id = abs(@{$full}.nsg13_lv_pmos[ids])
    let vsat = @{$full}.nsg13_lv_pmos[vsat]
    if id > 14e-9
      if vsat < $margin
        set margin = $&vsat
        set worst = "$device at $angle degrees"
      end
    end
  end
  foreach device xin1.xmcd xin1.xmnd xin1.xmco xin1.xmno xin1.xmnf xin1.xmnk xin2.xmcd xin2.xmnd xin2.xmco xin2.xmno xin2.xmnf xin2.xmnk xout.xmcd xout.xmnd xout.xmf xout.xmk xout.xmca xout.xmna xout.xmcb xout.xmnb xout.xmcc xout.xmnc
    set full = "n.xdut.$device"
    let id = abs(@{$full}.nsg13_lv_nmos[ids])
    let vsat = @{$full}.nsg13_lv_nmos[vsat]
    if id > 14e-9
      if vsat < $margin
        set margin = $&vsat
        set worst = "$device at $angle degrees"
      end
    end
  end

* inversion coefficient from gm/ID, IC = (1/g - 1/2)^2 - 1/4 with g = gm n UT / ID
  foreach device xcore.xmb1 xcore.xma1 xcore.xm0 xcore.xmc1 xcore.xmb2 xcore.xma2 xcore.xmc2
    set full = "n.xdut.$device"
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

echo "least margin: $worst"
let margin_mv = 1000*$margin
print margin_mv
.endc
.end
