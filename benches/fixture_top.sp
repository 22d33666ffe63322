* ditvecmag bench fixture, shared part: the top level, channels 1 and 2 and the loads

.include ../cells/ditvecmag.sp

vss vss 0 0
xdut vdd vss in1 in2 iout iout_pad en1 en2 d0 d1 sel_hi cmp_en cmp pd in3 en3 ditvecmag

* channel networks, 1 GOhm and 0.5 pF, currents measured at the pins
vmeas1 in1 ch1 0
vmeas2 in2 ch2 0
rch1 ch1 0 1g
rch2 ch2 0 1g
cch1 ch1 0 0.5p
cch2 ch2 0 0.5p

* next stage on IOUT, an NMOS diode to VSS
vmeasout iout dload 0
xload dload dload 0 0 sg13_lv_nmos w=4u l=2u
cload iout 0 0.5p

* analog pad, 10 pF and a tester held at 0.5 V through 1 kOhm
* a constant PWL, so that the start-up bench can ramp it with the core supply
viovdd iovdd 0 dc {iovdd} pwl(0 {iovdd} 1 {iovdd})
xpad vss vdd vss iovdd pad iout_pad sg13g2_IOPadAnalog
cpad pad 0 10p
rtester pad tester 1k
vtester tester 0 0.5
cmp_load cmp 0 5f

* The pad's protection resistors tie their body to a global substrate node.
.global sub!
vsub sub! 0 0
