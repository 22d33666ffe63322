* ditvecmag model: the test DAC in test mode, pins held at the input mirror's level

.include {{header}}
.include {{netlist}}

vdd vdd 0 {{vdd}}
vss vss 0 0
xbias vdd vss 0 vbn vbp vbcp vbcd vbci vbcr pren ready bias
xdac vdd vss vbn en1 en2 en3 d0 d1 sel_hi pin1 pin2 pin3 iref 0 testdac
ven1 en1 0 {{vdd}}
ven2 en2 0 {{vdd}}
ven3 en3 0 0
vd0 d0 0 0
vd1 d1 0 0
vsel sel_hi 0 0
vpin1 pin1 0 {{pin_level}}
vpin2 pin2 0 {{pin_level}}
vpin3 pin3 0 {{pin_level}}
viref iref 0 0.5

.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
{{steps}}
echo "window done"
.endc
.end
