* ditvecmag test window at one code, held static in test mode

.include fixture.sp

.param code=0

vdd vdd 0 {vdd}
i1 ch1 0 dc 0
i2 ch2 0 dc 0
ven1 en1 0 {vdd}
ven2 en2 0 {vdd}
vd0 d0 0 {vdd*(code - 2*floor(code/2))}
vd1 d1 0 {vdd*floor(code/2)}
vcmpen cmp_en 0 {vdd}
vpd pd 0 0

* low reference at the operating point, high reference from 1 us
* We step SEL_HI in a transient because an operating point of its own fails on about one
* sample in a hundred, and more often at the crossings. The sequencer takes ok_hi four
* clocks (40 us) after the edge, so the high margin is read then where it has settled.
vsel sel_hi 0 pwl(0 0 1u 0 1.001u {vdd})

* With mismatch the operating point failed on about one tt sample in five until READY and
* the precharge enable were given their running levels as a start, and on one ff sample in
* 200 until the start-up detector and the ready delay inside the bias were given theirs.
.nodeset v(xdut.ready)={vdd} v(xdut.pren)={vdd} v(xdut.xbias.det)=0 v(xdut.xbias.dly)={vdd}

* Every other node starts from the nominal solution of its corner and case. From the guesses
* above alone, the operating point of the three-input top needed gmin stepping on every
* sample and failed on 4 of 100 tt samples; from these Newton converges in a few iterations.
.include window_nodesets.sp

* ICMP and IREF share one net in the top, so we read them at their cascodes by name
.save v(vdd) v(cmp) v(xdut.icmp)
.save @n.xdut.xout.xmcc.nsg13_lv_pmos[ids]
.save @n.xdut.xdac.xur1.xma.nsg13_hv_nmos[ids] @n.xdut.xdac.xur2.xma.nsg13_hv_nmos[ids] @n.xdut.xdac.xur4.xma.nsg13_hv_nmos[ids]
.save @n.xdut.xdac.xuh1.xma.nsg13_hv_nmos[ids] @n.xdut.xdac.xuh2.xma.nsg13_hv_nmos[ids] @n.xdut.xdac.xuh4.xma.nsg13_hv_nmos[ids]

* The comparator itself adds only the leakage of its idle follower to these margins.
.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0

* A run that stopped early prints margins of -100 %, which fail their rows.
let margin_lo_pct = -100
let margin_hi_pct = -100
let decision_errors = 2

* The high margin must have settled to 0.01 % over the last 10 us. A sample whose high
* margin is near zero leaves the comparator's node at balance, where it drifts for
* hundreds of us, so such a sample is run again to 121 us and read there.
compose stops values 41e-6 121e-6
let pass = 0
let settled = 0
while pass < 2
  if settled < 1
    let t_stop = stops[pass]
    let t_check = t_stop - 10e-6
    set t_stop = $&t_stop
    set t_check = $&t_check
    tran 1u $t_stop
    let read = 0
    if length(time) > 1
      if time[length(time) - 1] > t_stop - 0.01e-6
        let read = 1
      end
    end
    if read > 0
      let last = length(time) - 1
      let icmp = abs(@n.xdut.xout.xmcc.nsg13_lv_pmos[ids])
      let iref = @n.xdut.xdac.xur1.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xur2.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xur4.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xuh1.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xuh2.xma.nsg13_hv_nmos[ids] + @n.xdut.xdac.xuh4.xma.nsg13_hv_nmos[ids]
      let ratio = icmp/iref
      let ratio_lo = ratio[0]
      let ratio_hi = ratio[last]
      let ratio_settling = -1
      meas tran ratio_settling find ratio at=$t_check
      if abs(ratio_hi - ratio_settling) > 1e-4
        echo "window: the high margin still moves, ICMP/IREF $&ratio_settling at $t_check s and $&ratio_hi at $t_stop s"
      else
        let settled = 1
      end
    end
  end
  let pass = pass + 1
end

* low reading at the operating point, high reading at the end
* a decision against the sign of its margin counts as an error
if settled > 0
  let margin_lo_pct = 100*(ratio_lo - 1)
  let margin_hi_pct = 100*(1 - ratio_hi)
  let vmid = v(vdd)[0]/2
  let cmp_lo = v(cmp)[0]
  let cmp_hi = v(cmp)[last]
  let decision_errors = 0
  if (margin_lo_pct > 0) ne (cmp_lo > vmid)
    let decision_errors = decision_errors + 1
  end
  if (margin_hi_pct > 0) ne (cmp_hi < vmid)
    let decision_errors = decision_errors + 1
  end
  let node_lo = v(xdut.icmp)[0]
  let node_hi = v(xdut.icmp)[last]
  echo "node_v low $&node_lo high $&node_hi read at $t_stop s"
else
  echo "window: no valid reading, so both margins print as -100 %"
end
print margin_lo_pct margin_hi_pct decision_errors
.endc
.end
