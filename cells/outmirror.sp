* ditvecmag output mirror
*
* Junction areas come from the kit's subcircuit, and wire loads are estimated as about
* 100 um of Metal1/Metal2 per net at 0.1 fF/um.

.subckt outmirror VDD VSS VBCP VBCD DC O1 O2 O3 IOUT IOUT_PAD ICMP N0 DM0

* cascode on DC
* VBCD sits two PMOS diodes below VDD, so the drain of MC1 and MC2 follows N0 over the
* supply range. On the slow, cold corner VBCD rests on VSS and only this device's VSG
* holds DC up, so it is wide and short (W/L 160) to give MC as much VSD as it can.
* Own well on DC.
XMCD VSS VBCD DC DC sg13_lv_pmos w=80u l=0.5u ng=8

* cascodes on M0 and its copies
* Wide, so that their VSG at 1.4 uA on the fast, hot corner leaves the copies saturated
* under the fixed VBCP. Each sits in its own well on its source. M0's own cascode closes
* its diode at N0, so M0 sits at the copies' VSD wherever that is below its VSG (high
* current, slow and cold), and is a plain diode where the cascode runs out of VSD.
XMC0 N0       VBCP DM0 DM0 sg13_lv_pmos w=40u l=1u ng=4
XMCA IOUT     VBCP O1 O1 sg13_lv_pmos w=40u l=1u ng=4
XMCB IOUT_PAD VBCP O2 O2 sg13_lv_pmos w=40u l=1u ng=4
XMCC ICMP     VBCP O3 O3 sg13_lv_pmos w=40u l=1u ng=4

* wire loads
CDM0 DM0 0 5f
CO1 O1 0 5f
CO2 O2 0 5f
CO3 O3 0 5f

.ends outmirror
