* ditvecmag model: the test DAC switched off, pins held at the input mirror's level

.include {{header}}
.include {{netlist}}

vdd vdd 0 {{vdd}}
vss vss 0 0
xbias vdd vss 0 vbn vbp vbcp vbcd vbci vbcr pren ready bias
xdac vdd vss vbn 0 0 0 0 0 0 pin1 pin2 pin3 iref 0 testdac
vpin1 pin1 0 {{pin_level}}
vpin2 pin2 0 {{pin_level}}
vpin3 pin3 0 {{pin_level}}
viref iref 0 0.5

.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
op
echo "dac_leak $&i(vpin1) $&i(vpin2) $&i(vpin3)"
echo "leak done"
.endc
.end
