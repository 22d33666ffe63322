* ditvecmag model: each device at its own drain voltage and at its diode's, same gate

.include {{header}}
.include {{devices}}

vdd vdd 0 {{vdd}}

vgl gl 0 0
vdl dl 0 0
xloop dl gl vdd loopdev

vgp gp 0 0
vdp dp 0 0
xpin dp gp vdd pindev

vgr gr 0 0
vdr dr 0 0
xreturn dr gr 0 returndev

.control
* no transient fallback for a failed operating point, so such a point stops the run
optran 1 1 1 0 10u 0
{{steps}}
echo "drain done"
.endc
.end
