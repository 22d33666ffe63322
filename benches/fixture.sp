* ditvecmag bench fixture: the top level and its loads, fed from vdd, IN3 unused

.include fixture_top.sp

* IN3 open (in3_tie 1e15 Ohm) or tied to VDD (in3_tie 1 Ohm), EN3 low
.param in3_tie=1e15
rtie3 in3 vdd {in3_tie}
ven3 en3 0 0
