* ditvecmag behavioural view, for chip-level runs in place of cells/ditvecmag.sp
*
* Load the compiled view first, with "pre_osdi build/views/ditvecmag.osdi" in .control or
* "osdi build/views/ditvecmag.osdi" in .spiceinit (make view builds it). Parameters given
* on the model card override the fitted ones in views/ditvecmag.va.

.subckt ditvecmag VDD VSS IN1 IN2 IOUT IOUT_PAD EN1 EN2 D0 D1 SEL_HI CMP_EN CMP PD IN3 EN3
Nview VDD VSS IN1 IN2 IOUT IOUT_PAD EN1 EN2 D0 D1 SEL_HI CMP_EN CMP PD IN3 EN3 ditvecmag_view
.ends ditvecmag

.model ditvecmag_view ditvecmag
