* ditvecmag model: loop, pin and return devices of the drawn sizes, alone

.include {{header}}
.include {{devices}}

vdd vdd 0 {{vdd}}

* loop device, ID against VSG at a fixed drain, and as a diode
vgl gl 0 0
vdl dl 0 0
xloop dl gl vdd loopdev
xloopdiode dld dld vdd loopdev
ild dld 0 dc 0

* pin mirror and thick-oxide return, as diodes
xpin dp dp vdd pindev
ipd dp 0 dc 0
xreturn dr dr 0 returndev
ird vdd dr dc 0

.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
{{steps}}
echo "devices done"
.endc
.end
