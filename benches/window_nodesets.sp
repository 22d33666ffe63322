* Starting guesses of the window bench's operating point, typed out by
* scripts/window_nodesets.py from the nominal operating point at each corner and case.
* The supply picks the corner and the deck's parameters the case; a guess moves no
* result, and a stale one only costs iterations.

.nodeset v(ch1)={(vdd < 1.140 ? (code == 0 ? 0.669285 : 0.580958) : (vdd < 1.260 ? (code == 0 ? 0.851241 : 0.740751) : (code == 0 ? 1.04494 : 0.906054)))}
.nodeset v(ch2)={(vdd < 1.140 ? (code == 0 ? 0.669285 : 0.580958) : (vdd < 1.260 ? (code == 0 ? 0.851241 : 0.740751) : (code == 0 ? 1.04494 : 0.906054)))}
.nodeset v(cmp)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(cmp_en)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(d0)={(vdd < 1.140 ? (code == 0 ? 0 : 1.08) : (vdd < 1.260 ? (code == 0 ? 0 : 1.2) : (code == 0 ? 0 : 1.32)))}
.nodeset v(d1)={(vdd < 1.140 ? (code == 0 ? 0 : 1.08) : (vdd < 1.260 ? (code == 0 ? 0 : 1.2) : (code == 0 ? 0 : 1.32)))}
.nodeset v(dload)={(vdd < 1.140 ? (code == 0 ? 0.237501 : 0.295716) : (vdd < 1.260 ? (code == 0 ? 0.167352 : 0.238973) : (code == 0 ? 0.0922238 : 0.180453)))}
.nodeset v(en1)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(en2)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(en3)={(vdd < 1.140 ? (code == 0 ? 0 : 0) : (vdd < 1.260 ? (code == 0 ? 0 : 0) : (code == 0 ? 0 : 0)))}
.nodeset v(in1)={(vdd < 1.140 ? (code == 0 ? 0.669285 : 0.580958) : (vdd < 1.260 ? (code == 0 ? 0.851241 : 0.740751) : (code == 0 ? 1.04494 : 0.906054)))}
.nodeset v(in2)={(vdd < 1.140 ? (code == 0 ? 0.669285 : 0.580958) : (vdd < 1.260 ? (code == 0 ? 0.851241 : 0.740751) : (code == 0 ? 1.04494 : 0.906054)))}
.nodeset v(in3)={(vdd < 1.140 ? (code == 0 ? 0.928185 : 0.928254) : (vdd < 1.260 ? (code == 0 ? 1.14277 : 1.14283) : (code == 0 ? 1.31261 : 1.3126)))}
.nodeset v(iout)={(vdd < 1.140 ? (code == 0 ? 0.237501 : 0.295716) : (vdd < 1.260 ? (code == 0 ? 0.167352 : 0.238973) : (code == 0 ? 0.0922238 : 0.180453)))}
.nodeset v(iout_pad)={(vdd < 1.140 ? (code == 0 ? 0.500163 : 0.50112) : (vdd < 1.260 ? (code == 0 ? 0.500226 : 0.501551) : (code == 0 ? 0.500316 : 0.50215)))}
.nodeset v(iovdd)={(vdd < 1.140 ? (code == 0 ? 3 : 3) : (vdd < 1.260 ? (code == 0 ? 3.3 : 3.3) : (code == 0 ? 3.6 : 3.6)))}
.nodeset v(pad)={(vdd < 1.140 ? (code == 0 ? 0.5001 : 0.500685) : (vdd < 1.260 ? (code == 0 ? 0.500143 : 0.500979) : (code == 0 ? 0.500207 : 0.501402)))}
.nodeset v(pd)={(vdd < 1.140 ? (code == 0 ? 0 : 0) : (vdd < 1.260 ? (code == 0 ? 0 : 0) : (code == 0 ? 0 : 0)))}
.nodeset v(sel_hi)={(vdd < 1.140 ? (code == 0 ? 0 : 0) : (vdd < 1.260 ? (code == 0 ? 0 : 0) : (code == 0 ? 0 : 0)))}
.nodeset v(tester)={(vdd < 1.140 ? (code == 0 ? 0.5 : 0.5) : (vdd < 1.260 ? (code == 0 ? 0.5 : 0.5) : (code == 0 ? 0.5 : 0.5)))}
.nodeset v(vdd)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.dc)={(vdd < 1.140 ? (code == 0 ? 0.361293 : 0.412947) : (vdd < 1.260 ? (code == 0 ? 0.457706 : 0.520089) : (code == 0 ? 0.554381 : 0.630401)))}
.nodeset v(xdut.dm0)={(vdd < 1.140 ? (code == 0 ? 0.755558 : 0.799917) : (vdd < 1.260 ? (code == 0 ? 0.932388 : 0.960015) : (code == 0 ? 1.13599 : 1.12828)))}
.nodeset v(xdut.icmp)={(vdd < 1.140 ? (code == 0 ? 0.628201 : 0.628417) : (vdd < 1.260 ? (code == 0 ? 0.547661 : 0.547953) : (code == 0 ? 0.451718 : 0.4522)))}
.nodeset v(xdut.n0)={(vdd < 1.140 ? (code == 0 ? 0.72693 : 0.669091) : (vdd < 1.260 ? (code == 0 ? 0.921731 : 0.851121) : (code == 0 ? 1.13166 : 1.04467)))}
.nodeset v(xdut.o1)={(vdd < 1.140 ? (code == 0 ? 0.746764 : 0.799022) : (vdd < 1.260 ? (code == 0 ? 0.895299 : 0.958311) : (code == 0 ? 1.04694 : 1.12371)))}
.nodeset v(xdut.o2)={(vdd < 1.140 ? (code == 0 ? 0.747039 : 0.799723) : (vdd < 1.260 ? (code == 0 ? 0.89551 : 0.95866) : (code == 0 ? 1.04719 : 1.12406)))}
.nodeset v(xdut.o3)={(vdd < 1.140 ? (code == 0 ? 0.7473 : 0.799902) : (vdd < 1.260 ? (code == 0 ? 0.895554 : 0.958747) : (code == 0 ? 1.04715 : 1.124)))}
.nodeset v(xdut.q1)={(vdd < 1.140 ? (code == 0 ? 0.392597 : 0.280579) : (vdd < 1.260 ? (code == 0 ? 0.666103 : 0.529949) : (code == 0 ? 0.971128 : 0.803926)))}
.nodeset v(xdut.q2)={(vdd < 1.140 ? (code == 0 ? 0.392597 : 0.280579) : (vdd < 1.260 ? (code == 0 ? 0.666103 : 0.529949) : (code == 0 ? 0.971128 : 0.803926)))}
.nodeset v(xdut.q3)={(vdd < 1.140 ? (code == 0 ? 0.863358 : 0.86375) : (vdd < 1.260 ? (code == 0 ? 1.14132 : 1.14242) : (code == 0 ? 1.30436 : 1.30462)))}
.nodeset v(xdut.vbcd)={(vdd < 1.140 ? (code == 0 ? 0.06372 : 0.0637208) : (vdd < 1.260 ? (code == 0 ? 0.251326 : 0.25133) : (code == 0 ? 0.458886 : 0.458907)))}
.nodeset v(xdut.vbci)={(vdd < 1.140 ? (code == 0 ? 0.330717 : 0.330717) : (vdd < 1.260 ? (code == 0 ? 0.544053 : 0.544053) : (code == 0 ? 0.772348 : 0.772347)))}
.nodeset v(xdut.vbcp)={(vdd < 1.140 ? (code == 0 ? 0.422385 : 0.422386) : (vdd < 1.260 ? (code == 0 ? 0.653569 : 0.653572) : (code == 0 ? 0.905295 : 0.905307)))}
.nodeset v(xdut.vbcr)={(vdd < 1.140 ? (code == 0 ? 0.947099 : 0.947099) : (vdd < 1.260 ? (code == 0 ? 1.13491 : 1.13491) : (code == 0 ? 1.29041 : 1.29041)))}
.nodeset v(xdut.vbn)={(vdd < 1.140 ? (code == 0 ? 0.628195 : 0.628195) : (vdd < 1.260 ? (code == 0 ? 0.549567 : 0.549567) : (code == 0 ? 0.455982 : 0.455982)))}
.nodeset v(xdut.vbp)={(vdd < 1.140 ? (code == 0 ? 0.635018 : 0.635018) : (vdd < 1.260 ? (code == 0 ? 0.809714 : 0.809714) : (code == 0 ? 0.994065 : 0.994064)))}
.nodeset v(xdut.xbias.cd)={(vdd < 1.140 ? (code == 0 ? 0.571859 : 0.57186) : (vdd < 1.260 ? (code == 0 ? 0.725662 : 0.725665) : (code == 0 ? 0.889442 : 0.889453)))}
.nodeset v(xdut.xbias.d2)={(vdd < 1.140 ? (code == 0 ? 0.629917 : 0.629917) : (vdd < 1.260 ? (code == 0 ? 0.808804 : 0.808804) : (code == 0 ? 0.993452 : 0.993452)))}
.nodeset v(xdut.xbias.pdn)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xbias.qa)={(vdd < 1.140 ? (code == 0 ? 0.669115 : 0.669115) : (vdd < 1.260 ? (code == 0 ? 0.845141 : 0.845141) : (code == 0 ? 1.0214 : 1.0214)))}
.nodeset v(xdut.xbias.qb)={(vdd < 1.140 ? (code == 0 ? 0.258231 : 0.258231) : (vdd < 1.260 ? (code == 0 ? 0.490283 : 0.490283) : (code == 0 ? 0.722795 : 0.722794)))}
.nodeset v(xdut.xbias.rdyn)={(vdd < 1.140 ? (code == 0 ? 1.93288e-06 : 1.93288e-06) : (vdd < 1.260 ? (code == 0 ? 0.000131657 : 0.000131657) : (code == 0 ? 0.0106659 : 0.0106658)))}
.nodeset v(xdut.xbias.ref)={(vdd < 1.140 ? (code == 0 ? 0.695226 : 0.695226) : (vdd < 1.260 ? (code == 0 ? 0.608139 : 0.608139) : (code == 0 ? 0.503627 : 0.50363)))}
.nodeset v(xdut.xbias.src)={(vdd < 1.140 ? (code == 0 ? 0.0329237 : 0.0329237) : (vdd < 1.260 ? (code == 0 ? 0.0423042 : 0.0423042) : (code == 0 ? 0.0541676 : 0.0541679)))}
.nodeset v(xdut.xbias.vbl)={(vdd < 1.140 ? (code == 0 ? 0.183864 : 0.183864) : (vdd < 1.260 ? (code == 0 ? 0.125229 : 0.12523) : (code == 0 ? 0.0590134 : 0.0590139)))}
.nodeset v(xdut.xbias.xcd.1)={(vdd < 1.140 ? (code == 0 ? 1.07999 : 1.07999) : (vdd < 1.260 ? (code == 0 ? 1.19999 : 1.19999) : (code == 0 ? 1.31995 : 1.31995)))}
.nodeset v(xdut.xbias.xr1.dt)={(vdd < 1.140 ? (code == 0 ? 0 : 0) : (vdd < 1.260 ? (code == 0 ? 0 : 0) : (code == 0 ? 0 : 0)))}
.nodeset v(xdut.xcmp.en)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xcmp.enb)={(vdd < 1.140 ? (code == 0 ? 3.97676e-08 : 3.97676e-08) : (vdd < 1.260 ? (code == 0 ? 3.39181e-07 : 3.39181e-07) : (code == 0 ? 1.62558e-05 : 1.62558e-05)))}
.nodeset v(xdut.xcmp.ex)={(vdd < 1.140 ? (code == 0 ? 2.06603e-08 : 2.06603e-08) : (vdd < 1.260 ? (code == 0 ? 1.76037e-07 : 1.76037e-07) : (code == 0 ? 8.18889e-06 : 8.18889e-06)))}
.nodeset v(xdut.xcmp.l1)={(vdd < 1.140 ? (code == 0 ? 1.07982 : 1.07982) : (vdd < 1.260 ? (code == 0 ? 1.19981 : 1.19981) : (code == 0 ? 1.31979 : 1.31979)))}
.nodeset v(xdut.xcmp.l2)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xcmp.ns)={(vdd < 1.140 ? (code == 0 ? 0.000190907 : 0.000191009) : (vdd < 1.260 ? (code == 0 ? 0.000217864 : 0.000217975) : (code == 0 ? 0.000289433 : 0.000289704)))}
.nodeset v(xdut.xcmp.ox)={(vdd < 1.140 ? (code == 0 ? 4.57374e-09 : 4.57374e-09) : (vdd < 1.260 ? (code == 0 ? 9.9595e-08 : 9.95922e-08) : (code == 0 ? 7.76023e-06 : 7.74753e-06)))}
.nodeset v(xdut.xcmp.y)={(vdd < 1.140 ? (code == 0 ? 0.267112 : 0.225943) : (vdd < 1.260 ? (code == 0 ? 0.26576 : 0.214287) : (code == 0 ? 0.263787 : 0.198587)))}
.nodeset v(xdut.xcmp.z)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.19999 : 1.19999) : (code == 0 ? 1.31974 : 1.31992)))}
.nodeset v(xdut.xcmp.zn)={(vdd < 1.140 ? (code == 0 ? 7.59449e-09 : 7.59449e-09) : (vdd < 1.260 ? (code == 0 ? 1.863e-07 : 1.86294e-07) : (code == 0 ? 1.54e-05 : 1.53736e-05)))}
.nodeset v(xdut.xdac.a1b0n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.23577e-08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 2.85747e-07) : (code == 0 ? 1.32 : 1.82736e-05)))}
.nodeset v(xdut.xdac.a1b1n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.23577e-08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 2.85747e-07) : (code == 0 ? 1.32 : 1.82736e-05)))}
.nodeset v(xdut.xdac.a1n)={(vdd < 1.140 ? (code == 0 ? 5.96065e-09 : 5.96065e-09) : (vdd < 1.260 ? (code == 0 ? 1.72523e-07 : 1.72524e-07) : (code == 0 ? 1.22396e-05 : 1.22399e-05)))}
.nodeset v(xdut.xdac.a3b0n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xdac.a3b1n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xdac.a3n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xdac.b0)={(vdd < 1.140 ? (code == 0 ? 3.08256e-08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 2.23435e-07 : 1.2) : (code == 0 ? 7.10161e-06 : 1.32)))}
.nodeset v(xdut.xdac.b0n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.61213e-08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.49664e-07) : (code == 0 ? 1.32 : 6.65352e-06)))}
.nodeset v(xdut.xdac.b1)={(vdd < 1.140 ? (code == 0 ? 3.08256e-08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 2.23435e-07 : 1.2) : (code == 0 ? 7.10161e-06 : 1.32)))}
.nodeset v(xdut.xdac.b1n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.61213e-08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.49664e-07) : (code == 0 ? 1.32 : 6.65352e-06)))}
.nodeset v(xdut.xdac.b2b0n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.23577e-08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 2.85747e-07) : (code == 0 ? 1.32 : 1.82737e-05)))}
.nodeset v(xdut.xdac.b2b1n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.23577e-08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 2.85747e-07) : (code == 0 ? 1.32 : 1.82737e-05)))}
.nodeset v(xdut.xdac.b2n)={(vdd < 1.140 ? (code == 0 ? 5.96065e-09 : 5.96065e-09) : (vdd < 1.260 ? (code == 0 ? 1.72523e-07 : 1.72524e-07) : (code == 0 ? 1.22397e-05 : 1.22399e-05)))}
.nodeset v(xdut.xdac.b3b0n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xdac.b3b1n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xdac.b3n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xdac.cas)={(vdd < 1.140 ? (code == 0 ? 0.882397 : 0.882397) : (vdd < 1.260 ? (code == 0 ? 0.85102 : 0.85102) : (code == 0 ? 0.823092 : 0.823094)))}
.nodeset v(xdut.xdac.e1)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xdac.e2)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xdac.e3)={(vdd < 1.140 ? (code == 0 ? 1.10619e-08 : 1.10619e-08) : (vdd < 1.260 ? (code == 0 ? 1.23832e-07 : 1.23832e-07) : (code == 0 ? 6.49351e-06 : 6.49351e-06)))}
.nodeset v(xdut.xdac.en1n)={(vdd < 1.140 ? (code == 0 ? 2.59328e-08 : 2.61666e-08) : (vdd < 1.260 ? (code == 0 ? 1.97752e-07 : 2.00114e-07) : (code == 0 ? 6.94134e-06 : 6.96252e-06)))}
.nodeset v(xdut.xdac.en2n)={(vdd < 1.140 ? (code == 0 ? 2.57451e-08 : 2.59789e-08) : (vdd < 1.260 ? (code == 0 ? 1.96843e-07 : 1.99205e-07) : (code == 0 ? 6.93378e-06 : 6.95496e-06)))}
.nodeset v(xdut.xdac.en3n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xdac.g)={(vdd < 1.140 ? (code == 0 ? 0.793255 : 0.793255) : (vdd < 1.260 ? (code == 0 ? 0.737689 : 0.737689) : (code == 0 ? 0.675884 : 0.675885)))}
.nodeset v(xdut.xdac.g1a1)={(vdd < 1.140 ? (code == 0 ? 0.882397 : 0.882397) : (vdd < 1.260 ? (code == 0 ? 0.851019 : 0.85102) : (code == 0 ? 0.823092 : 0.823094)))}
.nodeset v(xdut.xdac.g1a2)={(vdd < 1.140 ? (code == 0 ? 8.44296e-10 : 0.882397) : (vdd < 1.260 ? (code == 0 ? 4.53957e-09 : 0.85102) : (code == 0 ? 6.23692e-08 : 0.823094)))}
.nodeset v(xdut.xdac.g1a4)={(vdd < 1.140 ? (code == 0 ? 8.44296e-10 : 0.882397) : (vdd < 1.260 ? (code == 0 ? 4.53957e-09 : 0.85102) : (code == 0 ? 6.23692e-08 : 0.823094)))}
.nodeset v(xdut.xdac.g1b1)={(vdd < 1.140 ? (code == 0 ? 8.44296e-10 : 8.44296e-10) : (vdd < 1.260 ? (code == 0 ? 4.53957e-09 : 4.53957e-09) : (code == 0 ? 6.23695e-08 : 6.23695e-08)))}
.nodeset v(xdut.xdac.g1b2)={(vdd < 1.140 ? (code == 0 ? 0.882397 : 8.44296e-10) : (vdd < 1.260 ? (code == 0 ? 0.851019 : 4.53957e-09) : (code == 0 ? 0.823092 : 6.23693e-08)))}
.nodeset v(xdut.xdac.g1b4)={(vdd < 1.140 ? (code == 0 ? 0.882397 : 8.44296e-10) : (vdd < 1.260 ? (code == 0 ? 0.851019 : 4.53957e-09) : (code == 0 ? 0.823092 : 6.23693e-08)))}
.nodeset v(xdut.xdac.g1c1)={(vdd < 1.140 ? (code == 0 ? 8.44296e-10 : 8.44296e-10) : (vdd < 1.260 ? (code == 0 ? 4.53957e-09 : 4.53957e-09) : (code == 0 ? 6.23693e-08 : 6.23693e-08)))}
.nodeset v(xdut.xdac.g1c2)={(vdd < 1.140 ? (code == 0 ? 8.44296e-10 : 8.44296e-10) : (vdd < 1.260 ? (code == 0 ? 4.53957e-09 : 4.53957e-09) : (code == 0 ? 6.23694e-08 : 6.23692e-08)))}
.nodeset v(xdut.xdac.g1c4)={(vdd < 1.140 ? (code == 0 ? 8.44296e-10 : 8.44296e-10) : (vdd < 1.260 ? (code == 0 ? 4.53957e-09 : 4.53957e-09) : (code == 0 ? 6.23694e-08 : 6.23692e-08)))}
.nodeset v(xdut.xdac.g2a1)={(vdd < 1.140 ? (code == 0 ? 0.882397 : 0.882397) : (vdd < 1.260 ? (code == 0 ? 0.851019 : 0.85102) : (code == 0 ? 0.823092 : 0.823094)))}
.nodeset v(xdut.xdac.g2a2)={(vdd < 1.140 ? (code == 0 ? 8.44296e-10 : 0.882397) : (vdd < 1.260 ? (code == 0 ? 4.53957e-09 : 0.85102) : (code == 0 ? 6.23692e-08 : 0.823094)))}
.nodeset v(xdut.xdac.g2a4)={(vdd < 1.140 ? (code == 0 ? 8.44296e-10 : 0.882397) : (vdd < 1.260 ? (code == 0 ? 4.53957e-09 : 0.85102) : (code == 0 ? 6.23692e-08 : 0.823094)))}
.nodeset v(xdut.xdac.g2b1)={(vdd < 1.140 ? (code == 0 ? 8.44296e-10 : 8.44296e-10) : (vdd < 1.260 ? (code == 0 ? 4.53957e-09 : 4.53957e-09) : (code == 0 ? 6.23695e-08 : 6.23695e-08)))}
.nodeset v(xdut.xdac.g2b2)={(vdd < 1.140 ? (code == 0 ? 0.882397 : 8.44296e-10) : (vdd < 1.260 ? (code == 0 ? 0.851019 : 4.53957e-09) : (code == 0 ? 0.823092 : 6.23693e-08)))}
.nodeset v(xdut.xdac.g2b4)={(vdd < 1.140 ? (code == 0 ? 0.882397 : 8.44296e-10) : (vdd < 1.260 ? (code == 0 ? 0.851019 : 4.53957e-09) : (code == 0 ? 0.823092 : 6.23693e-08)))}
.nodeset v(xdut.xdac.g2c1)={(vdd < 1.140 ? (code == 0 ? 8.44296e-10 : 8.44296e-10) : (vdd < 1.260 ? (code == 0 ? 4.53957e-09 : 4.53957e-09) : (code == 0 ? 6.23693e-08 : 6.23693e-08)))}
.nodeset v(xdut.xdac.g2c2)={(vdd < 1.140 ? (code == 0 ? 8.44296e-10 : 8.44296e-10) : (vdd < 1.260 ? (code == 0 ? 4.53957e-09 : 4.53957e-09) : (code == 0 ? 6.23694e-08 : 6.23692e-08)))}
.nodeset v(xdut.xdac.g2c4)={(vdd < 1.140 ? (code == 0 ? 8.44296e-10 : 8.44296e-10) : (vdd < 1.260 ? (code == 0 ? 4.53957e-09 : 4.53957e-09) : (code == 0 ? 6.23694e-08 : 6.23692e-08)))}
.nodeset v(xdut.xdac.gha1)={(vdd < 1.140 ? (code == 0 ? 8.44296e-10 : 8.44296e-10) : (vdd < 1.260 ? (code == 0 ? 4.53957e-09 : 4.53957e-09) : (code == 0 ? 6.23693e-08 : 6.23693e-08)))}
.nodeset v(xdut.xdac.gha2)={(vdd < 1.140 ? (code == 0 ? 8.44296e-10 : 8.44296e-10) : (vdd < 1.260 ? (code == 0 ? 4.53957e-09 : 4.53957e-09) : (code == 0 ? 6.23693e-08 : 6.23693e-08)))}
.nodeset v(xdut.xdac.gha4)={(vdd < 1.140 ? (code == 0 ? 8.44296e-10 : 8.44296e-10) : (vdd < 1.260 ? (code == 0 ? 4.53957e-09 : 4.53957e-09) : (code == 0 ? 6.23693e-08 : 6.23693e-08)))}
.nodeset v(xdut.xdac.ghb1)={(vdd < 1.140 ? (code == 0 ? 0.882397 : 0.882397) : (vdd < 1.260 ? (code == 0 ? 0.851019 : 0.85102) : (code == 0 ? 0.823092 : 0.823094)))}
.nodeset v(xdut.xdac.ghb2)={(vdd < 1.140 ? (code == 0 ? 0.882397 : 0.882397) : (vdd < 1.260 ? (code == 0 ? 0.851019 : 0.85102) : (code == 0 ? 0.823092 : 0.823094)))}
.nodeset v(xdut.xdac.ghb4)={(vdd < 1.140 ? (code == 0 ? 0.882397 : 0.882397) : (vdd < 1.260 ? (code == 0 ? 0.851019 : 0.85102) : (code == 0 ? 0.823092 : 0.823094)))}
.nodeset v(xdut.xdac.gra1)={(vdd < 1.140 ? (code == 0 ? 0.882397 : 0.882397) : (vdd < 1.260 ? (code == 0 ? 0.851019 : 0.85102) : (code == 0 ? 0.823092 : 0.823094)))}
.nodeset v(xdut.xdac.gra2)={(vdd < 1.140 ? (code == 0 ? 8.44296e-10 : 0.882397) : (vdd < 1.260 ? (code == 0 ? 4.53957e-09 : 0.85102) : (code == 0 ? 6.23693e-08 : 0.823094)))}
.nodeset v(xdut.xdac.gra4)={(vdd < 1.140 ? (code == 0 ? 8.44296e-10 : 0.882397) : (vdd < 1.260 ? (code == 0 ? 4.53957e-09 : 0.85102) : (code == 0 ? 6.23693e-08 : 0.823094)))}
.nodeset v(xdut.xdac.grb1)={(vdd < 1.140 ? (code == 0 ? 8.44296e-10 : 8.44296e-10) : (vdd < 1.260 ? (code == 0 ? 4.53957e-09 : 4.53957e-09) : (code == 0 ? 6.23695e-08 : 6.23695e-08)))}
.nodeset v(xdut.xdac.grb2)={(vdd < 1.140 ? (code == 0 ? 0.882397 : 8.44296e-10) : (vdd < 1.260 ? (code == 0 ? 0.851019 : 4.53957e-09) : (code == 0 ? 0.823092 : 6.23693e-08)))}
.nodeset v(xdut.xdac.grb4)={(vdd < 1.140 ? (code == 0 ? 0.882397 : 8.44296e-10) : (vdd < 1.260 ? (code == 0 ? 0.851019 : 4.53957e-09) : (code == 0 ? 0.823092 : 6.23693e-08)))}
.nodeset v(xdut.xdac.hb0)={(vdd < 1.140 ? (code == 0 ? 6.35434e-09 : 6.35434e-09) : (vdd < 1.260 ? (code == 0 ? 1.01429e-07 : 1.01429e-07) : (code == 0 ? 6.36414e-06 : 6.3645e-06)))}
.nodeset v(xdut.xdac.hb0n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xdac.hb1)={(vdd < 1.140 ? (code == 0 ? 6.35434e-09 : 6.35434e-09) : (vdd < 1.260 ? (code == 0 ? 1.01429e-07 : 1.01429e-07) : (code == 0 ? 6.36414e-06 : 6.3645e-06)))}
.nodeset v(xdut.xdac.hb1n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xdac.hi)={(vdd < 1.140 ? (code == 0 ? 1.63538e-08 : 1.63537e-08) : (vdd < 1.260 ? (code == 0 ? 1.51207e-07 : 1.51205e-07) : (code == 0 ? 6.66743e-06 : 6.66741e-06)))}
.nodeset v(xdut.xdac.hin)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xdac.p12n)={(vdd < 1.140 ? (code == 0 ? 1.64062e-08 : 1.64062e-08) : (vdd < 1.260 ? (code == 0 ? 3.07901e-07 : 3.07901e-07) : (code == 0 ? 1.84159e-05 : 1.84159e-05)))}
.nodeset v(xdut.xdac.p13n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xdac.p23n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xdac.pdn)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xdac.pl)={(vdd < 1.140 ? (code == 0 ? 0.635021 : 0.635021) : (vdd < 1.260 ? (code == 0 ? 0.809259 : 0.809259) : (code == 0 ? 0.993118 : 0.993117)))}
.nodeset v(xdut.xdac.sad0n)={(vdd < 1.140 ? (code == 0 ? 6.40752e-09 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.73924e-07 : 1.2) : (code == 0 ? 1.22454e-05 : 1.32)))}
.nodeset v(xdut.xdac.sad1n)={(vdd < 1.140 ? (code == 0 ? 6.40752e-09 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.73924e-07 : 1.2) : (code == 0 ? 1.22454e-05 : 1.32)))}
.nodeset v(xdut.xdac.sh0n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xdac.sh1n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xdac.sh2n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xdac.shd0n)={(vdd < 1.140 ? (code == 0 ? 5.96065e-09 : 5.96065e-09) : (vdd < 1.260 ? (code == 0 ? 1.72523e-07 : 1.72523e-07) : (code == 0 ? 1.22394e-05 : 1.22396e-05)))}
.nodeset v(xdut.xdac.shd1n)={(vdd < 1.140 ? (code == 0 ? 5.96065e-09 : 5.96065e-09) : (vdd < 1.260 ? (code == 0 ? 1.72523e-07 : 1.72523e-07) : (code == 0 ? 1.22392e-05 : 1.22398e-05)))}
.nodeset v(xdut.xdac.shd2n)={(vdd < 1.140 ? (code == 0 ? 5.96065e-09 : 5.96065e-09) : (vdd < 1.260 ? (code == 0 ? 1.72523e-07 : 1.72523e-07) : (code == 0 ? 1.22392e-05 : 1.22398e-05)))}
.nodeset v(xdut.xdac.srb0n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 5.96065e-09) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.72524e-07) : (code == 0 ? 1.32 : 1.22398e-05)))}
.nodeset v(xdut.xdac.srb1n)={(vdd < 1.140 ? (code == 0 ? 1.08 : 5.96065e-09) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.72524e-07) : (code == 0 ? 1.32 : 1.22398e-05)))}
.nodeset v(xdut.xdac.srd0n)={(vdd < 1.140 ? (code == 0 ? 5.96065e-09 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.72523e-07 : 1.2) : (code == 0 ? 1.22394e-05 : 1.32)))}
.nodeset v(xdut.xdac.srd1n)={(vdd < 1.140 ? (code == 0 ? 5.96065e-09 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.72523e-07 : 1.2) : (code == 0 ? 1.22394e-05 : 1.32)))}
.nodeset v(xdut.xdac.tm)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.31999 : 1.31999)))}
.nodeset v(xdut.xdac.tmn)={(vdd < 1.140 ? (code == 0 ? 1.96837e-09 : 1.96837e-09) : (vdd < 1.260 ? (code == 0 ? 7.87663e-08 : 7.87668e-08) : (code == 0 ? 6.22641e-06 : 6.22667e-06)))}
.nodeset v(xdut.xdac.xh1.nx)={(vdd < 1.140 ? (code == 0 ? 0.0158742 : 1.20661e-09) : (vdd < 1.260 ? (code == 0 ? 0.0498372 : 2.80637e-08) : (code == 0 ? 0.0580149 : 1.40035e-06)))}
.nodeset v(xdut.xdac.xh3.nx)={(vdd < 1.140 ? (code == 0 ? 0.0158742 : 1.20661e-09) : (vdd < 1.260 ? (code == 0 ? 0.0498372 : 2.80637e-08) : (code == 0 ? 0.0580149 : 1.40035e-06)))}
.nodeset v(xdut.xdac.xp1.nx)={(vdd < 1.140 ? (code == 0 ? 1.33296e-08 : 1.33296e-08) : (vdd < 1.260 ? (code == 0 ? 2.26738e-07 : 2.26738e-07) : (code == 0 ? 1.24946e-05 : 1.24946e-05)))}
.nodeset v(xdut.xdac.xp1.ny)={(vdd < 1.140 ? (code == 0 ? 7.86087e-09 : 7.86087e-09) : (vdd < 1.260 ? (code == 0 ? 1.24104e-07 : 1.24104e-07) : (code == 0 ? 6.35601e-06 : 6.35601e-06)))}
.nodeset v(xdut.xdac.xp2.nx)={(vdd < 1.140 ? (code == 0 ? 0.872926 : 0.872926) : (vdd < 1.260 ? (code == 0 ? 1.07086 : 1.07086) : (code == 0 ? 1.18467 : 1.18467)))}
.nodeset v(xdut.xdac.xp2.ny)={(vdd < 1.140 ? (code == 0 ? 0.0186313 : 0.0186314) : (vdd < 1.260 ? (code == 0 ? 0.0485123 : 0.0485123) : (code == 0 ? 0.0565572 : 0.0565573)))}
.nodeset v(xdut.xdac.xp3.nx)={(vdd < 1.140 ? (code == 0 ? 0.291626 : 0.291626) : (vdd < 1.260 ? (code == 0 ? 0.205041 : 0.205041) : (code == 0 ? 0.0778309 : 0.0778308)))}
.nodeset v(xdut.xdac.xp3.ny)={(vdd < 1.140 ? (code == 0 ? 0.291626 : 0.291626) : (vdd < 1.260 ? (code == 0 ? 0.205041 : 0.205041) : (code == 0 ? 0.0778306 : 0.0778306)))}
.nodeset v(xdut.xdac.xs1.nx)={(vdd < 1.140 ? (code == 0 ? 0.872241 : 1.06306e-08) : (vdd < 1.260 ? (code == 0 ? 1.03253 : 2.11969e-07) : (code == 0 ? 1.13569 : 1.23998e-05)))}
.nodeset v(xdut.xdac.xs1.ny)={(vdd < 1.140 ? (code == 0 ? 1.22745e-09 : 6.51135e-09) : (vdd < 1.260 ? (code == 0 ? 2.7987e-08 : 1.1672e-07) : (code == 0 ? 1.33623e-06 : 6.30858e-06)))}
.nodeset v(xdut.xdac.xs10.nx)={(vdd < 1.140 ? (code == 0 ? 4.15448e-09 : 0.858596) : (vdd < 1.260 ? (code == 0 ? 9.66495e-08 : 1.0306) : (code == 0 ? 6.22354e-06 : 1.13411)))}
.nodeset v(xdut.xdac.xs11.nx)={(vdd < 1.140 ? (code == 0 ? 0.858596 : 4.15448e-09) : (vdd < 1.260 ? (code == 0 ? 1.0306 : 9.66498e-08) : (code == 0 ? 1.13411 : 6.22374e-06)))}
.nodeset v(xdut.xdac.xs12.nx)={(vdd < 1.140 ? (code == 0 ? 4.15448e-09 : 0.858596) : (vdd < 1.260 ? (code == 0 ? 9.66495e-08 : 1.0306) : (code == 0 ? 6.22354e-06 : 1.13411)))}
.nodeset v(xdut.xdac.xs13.nx)={(vdd < 1.140 ? (code == 0 ? 0.858596 : 0.858596) : (vdd < 1.260 ? (code == 0 ? 1.0306 : 1.0306) : (code == 0 ? 1.13411 : 1.13411)))}
.nodeset v(xdut.xdac.xs14.nx)={(vdd < 1.140 ? (code == 0 ? 4.15448e-09 : 4.15448e-09) : (vdd < 1.260 ? (code == 0 ? 9.66494e-08 : 9.66496e-08) : (code == 0 ? 6.22351e-06 : 6.22363e-06)))}
.nodeset v(xdut.xdac.xs15.nx)={(vdd < 1.140 ? (code == 0 ? 0.858596 : 0.858596) : (vdd < 1.260 ? (code == 0 ? 1.0306 : 1.0306) : (code == 0 ? 1.13411 : 1.13411)))}
.nodeset v(xdut.xdac.xs16.nx)={(vdd < 1.140 ? (code == 0 ? 4.15448e-09 : 4.15448e-09) : (vdd < 1.260 ? (code == 0 ? 9.66494e-08 : 9.66496e-08) : (code == 0 ? 6.22342e-06 : 6.22372e-06)))}
.nodeset v(xdut.xdac.xs17.nx)={(vdd < 1.140 ? (code == 0 ? 0.858596 : 0.858596) : (vdd < 1.260 ? (code == 0 ? 1.0306 : 1.0306) : (code == 0 ? 1.13411 : 1.13411)))}
.nodeset v(xdut.xdac.xs18.nx)={(vdd < 1.140 ? (code == 0 ? 4.15448e-09 : 4.15448e-09) : (vdd < 1.260 ? (code == 0 ? 9.66494e-08 : 9.66496e-08) : (code == 0 ? 6.22342e-06 : 6.22372e-06)))}
.nodeset v(xdut.xdac.xs2.nx)={(vdd < 1.140 ? (code == 0 ? 0.872926 : 0.858409) : (vdd < 1.260 ? (code == 0 ? 1.07086 : 1.03243) : (code == 0 ? 1.18466 : 1.13638)))}
.nodeset v(xdut.xdac.xs2.ny)={(vdd < 1.140 ? (code == 0 ? 0.0186313 : 0.841999) : (vdd < 1.260 ? (code == 0 ? 0.0485123 : 1.00455) : (code == 0 ? 0.056557 : 1.10209)))}
.nodeset v(xdut.xdac.xs21.nx)={(vdd < 1.140 ? (code == 0 ? 0.872241 : 1.06306e-08) : (vdd < 1.260 ? (code == 0 ? 1.03253 : 2.11969e-07) : (code == 0 ? 1.13569 : 1.23998e-05)))}
.nodeset v(xdut.xdac.xs21.ny)={(vdd < 1.140 ? (code == 0 ? 1.22745e-09 : 6.51135e-09) : (vdd < 1.260 ? (code == 0 ? 2.7987e-08 : 1.1672e-07) : (code == 0 ? 1.33623e-06 : 6.3086e-06)))}
.nodeset v(xdut.xdac.xs22.nx)={(vdd < 1.140 ? (code == 0 ? 0.872926 : 0.858409) : (vdd < 1.260 ? (code == 0 ? 1.07086 : 1.03243) : (code == 0 ? 1.18466 : 1.13638)))}
.nodeset v(xdut.xdac.xs22.ny)={(vdd < 1.140 ? (code == 0 ? 0.0186313 : 0.841999) : (vdd < 1.260 ? (code == 0 ? 0.0485123 : 1.00455) : (code == 0 ? 0.056557 : 1.10209)))}
.nodeset v(xdut.xdac.xs24.nx)={(vdd < 1.140 ? (code == 0 ? 0.872241 : 1.06306e-08) : (vdd < 1.260 ? (code == 0 ? 1.03253 : 2.11969e-07) : (code == 0 ? 1.13569 : 1.23998e-05)))}
.nodeset v(xdut.xdac.xs24.ny)={(vdd < 1.140 ? (code == 0 ? 1.22745e-09 : 6.51135e-09) : (vdd < 1.260 ? (code == 0 ? 2.7987e-08 : 1.1672e-07) : (code == 0 ? 1.33623e-06 : 6.3086e-06)))}
.nodeset v(xdut.xdac.xs25.nx)={(vdd < 1.140 ? (code == 0 ? 0.872926 : 0.858409) : (vdd < 1.260 ? (code == 0 ? 1.07086 : 1.03243) : (code == 0 ? 1.18466 : 1.13638)))}
.nodeset v(xdut.xdac.xs25.ny)={(vdd < 1.140 ? (code == 0 ? 0.0186313 : 0.841999) : (vdd < 1.260 ? (code == 0 ? 0.0485123 : 1.00455) : (code == 0 ? 0.056557 : 1.10209)))}
.nodeset v(xdut.xdac.xs27.nx)={(vdd < 1.140 ? (code == 0 ? 4.15448e-09 : 4.15448e-09) : (vdd < 1.260 ? (code == 0 ? 9.66497e-08 : 9.66499e-08) : (code == 0 ? 6.22367e-06 : 6.22378e-06)))}
.nodeset v(xdut.xdac.xs28.nx)={(vdd < 1.140 ? (code == 0 ? 0.858596 : 0.858596) : (vdd < 1.260 ? (code == 0 ? 1.0306 : 1.0306) : (code == 0 ? 1.13411 : 1.13411)))}
.nodeset v(xdut.xdac.xs3.nx)={(vdd < 1.140 ? (code == 0 ? 4.37792e-09 : 0.858596) : (vdd < 1.260 ? (code == 0 ? 9.735e-08 : 1.0306) : (code == 0 ? 6.22654e-06 : 1.13411)))}
.nodeset v(xdut.xdac.xs4.nx)={(vdd < 1.140 ? (code == 0 ? 0.872241 : 1.06306e-08) : (vdd < 1.260 ? (code == 0 ? 1.03253 : 2.11969e-07) : (code == 0 ? 1.13569 : 1.23998e-05)))}
.nodeset v(xdut.xdac.xs4.ny)={(vdd < 1.140 ? (code == 0 ? 1.22745e-09 : 6.51135e-09) : (vdd < 1.260 ? (code == 0 ? 2.7987e-08 : 1.1672e-07) : (code == 0 ? 1.33623e-06 : 6.30858e-06)))}
.nodeset v(xdut.xdac.xs5.nx)={(vdd < 1.140 ? (code == 0 ? 0.872926 : 0.858409) : (vdd < 1.260 ? (code == 0 ? 1.07086 : 1.03243) : (code == 0 ? 1.18466 : 1.13638)))}
.nodeset v(xdut.xdac.xs5.ny)={(vdd < 1.140 ? (code == 0 ? 0.0186313 : 0.841999) : (vdd < 1.260 ? (code == 0 ? 0.0485123 : 1.00455) : (code == 0 ? 0.056557 : 1.10209)))}
.nodeset v(xdut.xdac.xs6.nx)={(vdd < 1.140 ? (code == 0 ? 4.37792e-09 : 0.858596) : (vdd < 1.260 ? (code == 0 ? 9.735e-08 : 1.0306) : (code == 0 ? 6.22654e-06 : 1.13411)))}
.nodeset v(xdut.xdac.xs7.nx)={(vdd < 1.140 ? (code == 0 ? 4.15448e-09 : 4.15448e-09) : (vdd < 1.260 ? (code == 0 ? 9.66497e-08 : 9.66498e-08) : (code == 0 ? 6.22363e-06 : 6.22375e-06)))}
.nodeset v(xdut.xdac.xs8.nx)={(vdd < 1.140 ? (code == 0 ? 0.858596 : 0.858596) : (vdd < 1.260 ? (code == 0 ? 1.0306 : 1.0306) : (code == 0 ? 1.13411 : 1.13411)))}
.nodeset v(xdut.xdac.xs9.nx)={(vdd < 1.140 ? (code == 0 ? 0.858596 : 4.15448e-09) : (vdd < 1.260 ? (code == 0 ? 1.0306 : 9.66498e-08) : (code == 0 ? 1.13411 : 6.22374e-06)))}
.nodeset v(xdut.xdac.xt1.nx)={(vdd < 1.140 ? (code == 0 ? 4.85831e-09 : 4.85831e-09) : (vdd < 1.260 ? (code == 0 ? 8.15294e-08 : 8.15294e-08) : (code == 0 ? 3.16586e-06 : 3.16585e-06)))}
.nodeset v(xdut.xdac.xt1.ny)={(vdd < 1.140 ? (code == 0 ? 3.62522e-09 : 3.62522e-09) : (vdd < 1.260 ? (code == 0 ? 5.15002e-08 : 5.15002e-08) : (code == 0 ? 1.69164e-06 : 1.69164e-06)))}
.nodeset v(xdut.xdac.xu11.s)={(vdd < 1.140 ? (code == 0 ? 0.196004 : 0.195732) : (vdd < 1.260 ? (code == 0 ? 0.233469 : 0.233153) : (code == 0 ? 0.284512 : 0.28413)))}
.nodeset v(xdut.xdac.xu12.s)={(vdd < 1.140 ? (code == 0 ? 0.197089 : 0.195732) : (vdd < 1.260 ? (code == 0 ? 0.234365 : 0.233153) : (code == 0 ? 0.285213 : 0.28413)))}
.nodeset v(xdut.xdac.xu14.s)={(vdd < 1.140 ? (code == 0 ? 0.197089 : 0.195732) : (vdd < 1.260 ? (code == 0 ? 0.234365 : 0.233153) : (code == 0 ? 0.285213 : 0.28413)))}
.nodeset v(xdut.xdac.xu21.s)={(vdd < 1.140 ? (code == 0 ? 0.196004 : 0.195732) : (vdd < 1.260 ? (code == 0 ? 0.233469 : 0.233153) : (code == 0 ? 0.284512 : 0.28413)))}
.nodeset v(xdut.xdac.xu22.s)={(vdd < 1.140 ? (code == 0 ? 0.197089 : 0.195732) : (vdd < 1.260 ? (code == 0 ? 0.234365 : 0.233153) : (code == 0 ? 0.285213 : 0.28413)))}
.nodeset v(xdut.xdac.xu24.s)={(vdd < 1.140 ? (code == 0 ? 0.197089 : 0.195732) : (vdd < 1.260 ? (code == 0 ? 0.234365 : 0.233153) : (code == 0 ? 0.285213 : 0.28413)))}
.nodeset v(xdut.xdac.xuh1.s)={(vdd < 1.140 ? (code == 0 ? 0.229053 : 0.229053) : (vdd < 1.260 ? (code == 0 ? 0.272592 : 0.272592) : (code == 0 ? 0.331398 : 0.3314)))}
.nodeset v(xdut.xdac.xuh2.s)={(vdd < 1.140 ? (code == 0 ? 0.212987 : 0.212987) : (vdd < 1.260 ? (code == 0 ? 0.253415 : 0.253416) : (code == 0 ? 0.308296 : 0.308297)))}
.nodeset v(xdut.xdac.xuh4.s)={(vdd < 1.140 ? (code == 0 ? 0.196008 : 0.196008) : (vdd < 1.260 ? (code == 0 ? 0.233067 : 0.233067) : (code == 0 ? 0.283635 : 0.283636)))}
.nodeset v(xdut.xdac.xur1.s)={(vdd < 1.140 ? (code == 0 ? 0.1986 : 0.1986) : (vdd < 1.260 ? (code == 0 ? 0.235799 : 0.2358) : (code == 0 ? 0.286281 : 0.286287)))}
.nodeset v(xdut.xdac.xur2.s)={(vdd < 1.140 ? (code == 0 ? 0.195172 : 0.193942) : (vdd < 1.260 ? (code == 0 ? 0.232061 : 0.230189) : (code == 0 ? 0.282412 : 0.27946)))}
.nodeset v(xdut.xdac.xur4.s)={(vdd < 1.140 ? (code == 0 ? 0.197594 : 0.196391) : (vdd < 1.260 ? (code == 0 ? 0.234971 : 0.23314) : (code == 0 ? 0.28595 : 0.283052)))}
.nodeset v(xdut.xin1.a)={(vdd < 1.140 ? (code == 0 ? 0.715536 : 0.775738) : (vdd < 1.260 ? (code == 0 ? 0.843881 : 0.916491) : (code == 0 ? 0.970925 : 1.05951)))}
.nodeset v(xdut.xin1.ad)={(vdd < 1.140 ? (code == 0 ? 0.720351 : 0.775351) : (vdd < 1.260 ? (code == 0 ? 0.872069 : 0.920201) : (code == 0 ? 1.05348 : 1.06717)))}
.nodeset v(xdut.xin1.pdn)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xin1.qd)={(vdd < 1.140 ? (code == 0 ? 0.299516 : 0.256005) : (vdd < 1.260 ? (code == 0 ? 0.440387 : 0.472654) : (code == 0 ? 0.324769 : 0.414375)))}
.nodeset v(xdut.xin1.r)={(vdd < 1.140 ? (code == 0 ? 0.537613 : 0.599742) : (vdd < 1.260 ? (code == 0 ? 0.441546 : 0.515758) : (code == 0 ? 0.324842 : 0.415117)))}
.nodeset v(xdut.xin2.a)={(vdd < 1.140 ? (code == 0 ? 0.715536 : 0.775738) : (vdd < 1.260 ? (code == 0 ? 0.843881 : 0.916491) : (code == 0 ? 0.970925 : 1.05951)))}
.nodeset v(xdut.xin2.ad)={(vdd < 1.140 ? (code == 0 ? 0.720351 : 0.775351) : (vdd < 1.260 ? (code == 0 ? 0.872069 : 0.920201) : (code == 0 ? 1.05348 : 1.06717)))}
.nodeset v(xdut.xin2.pdn)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xin2.qd)={(vdd < 1.140 ? (code == 0 ? 0.299516 : 0.256005) : (vdd < 1.260 ? (code == 0 ? 0.440387 : 0.472654) : (code == 0 ? 0.324769 : 0.414375)))}
.nodeset v(xdut.xin2.r)={(vdd < 1.140 ? (code == 0 ? 0.537613 : 0.599742) : (vdd < 1.260 ? (code == 0 ? 0.441546 : 0.515758) : (code == 0 ? 0.324842 : 0.415117)))}
.nodeset v(xdut.xin3.a)={(vdd < 1.140 ? (code == 0 ? 0.445748 : 0.445674) : (vdd < 1.260 ? (code == 0 ? 0.543776 : 0.543716) : (code == 0 ? 0.703954 : 0.703959)))}
.nodeset v(xdut.xin3.ad)={(vdd < 1.140 ? (code == 0 ? 0.928185 : 0.928254) : (vdd < 1.260 ? (code == 0 ? 1.14277 : 1.14283) : (code == 0 ? 1.31261 : 1.3126)))}
.nodeset v(xdut.xin3.pdn)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xin3.qd)={(vdd < 1.140 ? (code == 0 ? 0.244034 : 0.243938) : (vdd < 1.260 ? (code == 0 ? 0.127134 : 0.12707) : (code == 0 ? 0.0565794 : 0.0565836)))}
.nodeset v(xdut.xin3.r)={(vdd < 1.140 ? (code == 0 ? 0.244034 : 0.243939) : (vdd < 1.260 ? (code == 0 ? 0.127134 : 0.12707) : (code == 0 ? 0.0565794 : 0.0565837)))}
.nodeset v(xdut.xout.cmpn)={(vdd < 1.140 ? (code == 0 ? 8.4162e-09 : 8.5324e-09) : (vdd < 1.260 ? (code == 0 ? 1.88359e-07 : 1.88469e-07) : (code == 0 ? 1.53682e-05 : 1.53684e-05)))}
.nodeset v(xdut.xout.cmpon)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xout.cx)={(vdd < 1.140 ? (code == 0 ? 4.98462e-09 : 5.04272e-09) : (vdd < 1.260 ? (code == 0 ? 1.00626e-07 : 1.00681e-07) : (code == 0 ? 7.74511e-06 : 7.74518e-06)))}
.nodeset v(xdut.xout.ja)={(vdd < 1.140 ? (code == 0 ? 0.238445 : 0.305643) : (vdd < 1.260 ? (code == 0 ? 0.167912 : 0.243602) : (code == 0 ? 0.0928879 : 0.185442)))}
.nodeset v(xdut.xout.jb)={(vdd < 1.140 ? (code == 0 ? 0.545256 : 0.631855) : (vdd < 1.260 ? (code == 0 ? 0.502374 : 0.516943) : (code == 0 ? 0.501521 : 0.510448)))}
.nodeset v(xdut.xout.jc)={(vdd < 1.140 ? (code == 0 ? 0.635495 : 0.666782) : (vdd < 1.260 ? (code == 0 ? 0.55036 : 0.567051) : (code == 0 ? 0.452837 : 0.4599)))}
.nodeset v(xdut.xout.pdn)={(vdd < 1.140 ? (code == 0 ? 1.08 : 1.08) : (vdd < 1.260 ? (code == 0 ? 1.2 : 1.2) : (code == 0 ? 1.32 : 1.32)))}
.nodeset v(xdut.xout.rdyn)={(vdd < 1.140 ? (code == 0 ? 7.08498e-10 : 8.54213e-10) : (vdd < 1.260 ? (code == 0 ? 4.51717e-08 : 4.53099e-08) : (code == 0 ? 4.81287e-06 : 4.81365e-06)))}
.nodeset v(xpad.xnclamp.off)={(vdd < 1.140 ? (code == 0 ? 0 : 0) : (vdd < 1.260 ? (code == 0 ? 0 : 0) : (code == 0 ? 0 : 0)))}
.nodeset v(xpad.xnclamp.xroff.dt)={(vdd < 1.140 ? (code == 0 ? 0 : 0) : (vdd < 1.260 ? (code == 0 ? 0 : 0) : (code == 0 ? 0 : 0)))}
.nodeset v(xpad.xpclamp.off)={(vdd < 1.140 ? (code == 0 ? 3 : 3) : (vdd < 1.260 ? (code == 0 ? 3.3 : 3.3) : (code == 0 ? 3.6 : 3.6)))}
.nodeset v(xpad.xpclamp.xroff.dt)={(vdd < 1.140 ? (code == 0 ? 0 : 0) : (vdd < 1.260 ? (code == 0 ? 0 : 0) : (code == 0 ? 0 : 0)))}
.nodeset v(xpad.xsecondprot.xr.dt)={(vdd < 1.140 ? (code == 0 ? 0 : 0) : (vdd < 1.260 ? (code == 0 ? 0 : 0) : (code == 0 ? 0 : 0)))}
