* ditvecmag bench fixture with three inputs, EN3 left to the bench

.include fixture_top.sp

* channel 3 network, as channels 1 and 2
vmeas3 in3 ch3 0
rch3 ch3 0 1g
cch3 ch3 0 0.5p
