v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ditvecmag.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -160 3 0 {name=p1 lab=VDD}
C {lab_pin.sym} 0 160 1 0 {name=p2 lab=VSS}
C {lab_pin.sym} -120 -120 0 0 {name=p3 lab=IN1}
C {lab_pin.sym} -120 -100 0 0 {name=p4 lab=IN2}
C {lab_pin.sym} 120 -120 0 1 {name=p5 lab=IOUT}
C {lab_pin.sym} 120 -100 0 1 {name=p6 lab=IOUT_PAD}
C {lab_pin.sym} -120 -60 0 0 {name=p7 lab=EN1}
C {lab_pin.sym} -120 -40 0 0 {name=p8 lab=EN2}
C {lab_pin.sym} -120 -20 0 0 {name=p9 lab=D0}
C {lab_pin.sym} -120 0 0 0 {name=p10 lab=D1}
C {lab_pin.sym} -120 20 0 0 {name=p11 lab=SEL_HI}
C {lab_pin.sym} -120 40 0 0 {name=p12 lab=CMP_EN}
C {lab_pin.sym} 120 40 0 1 {name=p13 lab=CMP}
C {lab_pin.sym} -120 80 0 0 {name=p14 lab=PD}
C {lab_pin.sym} -120 -80 0 0 {name=p15 lab=IN3}
C {lab_pin.sym} -120 100 0 0 {name=p16 lab=EN3}
