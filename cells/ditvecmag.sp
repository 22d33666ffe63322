* ditvecmag top level

.subckt ditvecmag VDD VSS IN1 IN2 IOUT IOUT_PAD EN1 EN2 D0 D1 SEL_HI CMP_EN CMP PD IN3 EN3

Xbias VDD VSS PD VBN VBP VBCP VBCD VBCI VBCR PREN READY bias
Xin1 VDD VSS VBCI VBCR IN1 Q1 PD PREN inmirror
Xin2 VDD VSS VBCI VBCR IN2 Q2 PD PREN inmirror
Xin3 VDD VSS VBCI VBCR IN3 Q3 PD PREN inmirror
Xcore VDD Q1 Q2 Q3 DC O1 O2 O3 N0 DM0 tlcore
Xout VDD VSS VBCP VBCD DC O1 O2 O3 IOUT IOUT_PAD ICMP N0 DM0 PD READY CMP_EN outmirror
Xdac VDD VSS VBN EN1 EN2 EN3 D0 D1 SEL_HI IN1 IN2 IN3 ICMP PD testdac
Xcmp VDD VSS VBP ICMP CMP_EN CMP READY comparator

.ends ditvecmag
