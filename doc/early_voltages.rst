Early voltages at the operating point
=====================================

The table gives VA = ID/gds of every loop and mirror device at its own bias, with
300 nA at 45 degrees on the inputs, at the typical corner (tt, 27 C, 1.2 V). The figures
come from the schematic, from the run ``make early`` (``signoff sim signoff/ditvecmag.toml
early --corner tt_27C_1v20``), which reads ``ids`` and ``gds`` from the PSP model. The
second channel's devices are the mirror image of the first and are not listed.

=================  ======  =========  ========  ========
device             type    ID (nA)    VDS (V)   VA (V)
=================  ======  =========  ========  ========
xcore.xmb1         PMOS    216        0.301     28.1
xcore.xma1         PMOS    216        0.301     28.1
xcore.xm0          PMOS    304        0.313     25.2
xcore.xmc1         PMOS    152        0.297     32.5
xin1.xmpd          PMOS    213        0.351     26.6
xin1.xmpo          PMOS    215        0.815     64.9
xout.xmcp          PMOS    304        0.224     12.4
xin1.xmcd          NMOS    215        0.140     0.68
xin1.xmnd          NMOS    215        0.245     1.41
xin1.xmco          NMOS    216        0.345     0.87
xin1.xmno          NMOS    216        0.253     1.43
xout.xmcd          NMOS    304        0.128     0.66
xout.xmnd          NMOS    304        0.237     1.42
xout.xmca          NMOS    307        0.606     1.25
xout.xmna          NMOS    307        0.252     1.44
=================  ======  =========  ========  ========

The NMOS figures are the reason every NMOS mirror in the signal path is cascoded with
matched drains. In weak inversion the kit's sg13_lv_nmos loses about 30 % of its current
per volt of drain, whatever its length between 3 and 20 um, which we read as the
drain-side pocket implant. The PMOS devices behave as the budget assumed.
