* ditvecmag model: bias, output mirror and input mirror as blocks

.include {{header}}
.include {{netlist}}

vdd vdd 0 {{vdd}}
vss vss 0 0
xbias vdd vss 0 vbn vbp vbcp vbcd vbci vbcr pren ready bias

* output mirror, each copy fed from a source, IOUT into the next stage, M0's cascode
* into N0 held where M0's diode puts it
xout vdd vss vbcp vbcd dc o1 o2 o3 iout iout_pad icmp n0 dm0 0 ready vdd outmirror
idm0 vdd dm0 dc 0
vn0 n0 0 dc 0.6
idc vdd dc dc 0
io1 vdd o1 dc 0
io2 vdd o2 dc 0
io3 vdd o3 dc 0
vmeasout iout dload 0
xload dload dload 0 0 sg13_lv_nmos w=4u l=2u
vpad iout_pad 0 0.5
vicmp icmp 0 0.5

* input mirror, Q held where the loop puts it
xin vdd vss vbci vbcr in q 0 pren inmirror
iin in 0 dc 0
vq q 0 dc 0.6

.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
{{steps}}
echo "blocks done"
.endc
.end
