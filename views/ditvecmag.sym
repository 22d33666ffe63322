v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -140 100 -140 100 140 -100 140 -100 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 100 -120 120 -120 {}
L 4 100 -100 120 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 100 40 120 40 {}
L 4 -120 80 -100 80 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 100 -100 100 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -122.5 -122.5 -117.5 -117.5 {name=IN1 dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=IN2 dir=in}
B 5 117.5 -122.5 122.5 -117.5 {name=IOUT dir=out}
B 5 117.5 -102.5 122.5 -97.5 {name=IOUT_PAD dir=out}
B 5 -122.5 -62.5 -117.5 -57.5 {name=EN1 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=EN2 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=D0 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=D1 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=SEL_HI dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=CMP_EN dir=in}
B 5 117.5 37.5 122.5 42.5 {name=CMP dir=out}
B 5 -122.5 77.5 -117.5 82.5 {name=PD dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=IN3 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=EN3 dir=in}
T {VDD} -10 -135 0 0 0.2 0.2 {}
T {VSS} -10 113 0 0 0.2 0.2 {}
T {IN1} -95 -126 0 0 0.2 0.2 {}
T {IN2} -95 -106 0 0 0.2 0.2 {}
T {IOUT} 95 -126 0 1 0.2 0.2 {}
T {IOUT_PAD} 95 -106 0 1 0.2 0.2 {}
T {EN1} -95 -66 0 0 0.2 0.2 {}
T {EN2} -95 -46 0 0 0.2 0.2 {}
T {D0} -95 -26 0 0 0.2 0.2 {}
T {D1} -95 -6 0 0 0.2 0.2 {}
T {SEL_HI} -95 14 0 0 0.2 0.2 {}
T {CMP_EN} -95 34 0 0 0.2 0.2 {}
T {CMP} 95 34 0 1 0.2 0.2 {}
T {PD} -95 74 0 0 0.2 0.2 {}
T {IN3} -95 -86 0 0 0.2 0.2 {}
T {EN3} -95 94 0 0 0.2 0.2 {}
T {@symname} -100 -165 0 0 0.3 0.3 {}
T {@name} 105 -165 0 0 0.2 0.2 {}
