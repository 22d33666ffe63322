Early voltages at the operating point
=====================================

The table gives VA = ID/gds of every loop and mirror device at its own bias, with 300 nA
at 45 degrees on the inputs, at the three corners (tt: 27 C, 1.2 V; ss: -20 C, 1.08 V;
ff: 85 C, 1.32 V). The figures come from ``make early`` on this revision, which is
``signoff sim signoff/ditvecmag.toml early --corner CORNER`` at each corner, with the
extracted core (its devices are read through the replicas in ``benches/core_replica.sp``).
The bench reads ``ids`` and ``gds`` from the PSP model. Each device carries about
213 nA (M0 and its copy 300 nA, MC1 150 nA). The second channel's devices mirror the
first and are not listed.

==========================  ========  =======  =======  =======  =======  =======  =======
                                      tt                ss                ff
device                      type      VDS      VA       VDS      VA       VDS      VA
                                      (V)      (V)      (V)      (V)      (V)      (V)
==========================  ========  =======  =======  =======  =======  =======  =======
MB1                         lv PMOS   0.292    38.3     0.374    40.5     0.190    19.0
MA1                         lv PMOS   0.292    38.3     0.374    40.5     0.190    19.0
M0                          lv PMOS   0.270    30.1     0.303    27.5     0.196    18.9
MC1                         lv PMOS   0.415    66.1     0.305    38.2     0.546    88.3
MO1                         lv PMOS   0.281    31.5     0.304    27.6     0.258    33.0
pin diode XMPD              lv PMOS   0.321    38.0     0.331    33.6     0.280    36.1
pin output XMPO             lv PMOS   0.330    39.2     0.332    33.7     0.332    45.6
pin diode cascode XMPCD     lv PMOS   0.063    0.2      0.124    1.3      0.018    0.021
pin cascode XMPC            lv PMOS   0.401    4.0      0.177    1.9      0.646    5.8
DC cascode XMCD             lv PMOS   0.482    20.2     0.391    15.7     0.570    24.1
M0 cascode XMC0             lv PMOS   0.034    0.067    0.082    1.0      0.009    0.010
IOUT cascode XMCA           lv PMOS   0.725    53.3     0.504    31.9     0.954    72.4
return diode XMND           hv NMOS   0.464    89.6     0.275    51.4     0.342    102.9
return cascode XMNC         hv NMOS   0.005    0.006    0.297    1.5      0.000    0.000
return output XMNO          hv NMOS   0.617    100.1    0.331    57.1     0.939    145.8
==========================  ========  =======  =======  =======  =======  =======  =======

The thick-oxide return reaches 57 to 146 V, so a plain return at Q costs under 1 % across
the corners, where the lv NMOS of the first cut had about 1 V. The lv PMOS loop devices
and copies sit between 19 and 41 V at L = 4.5 um, which is why MC's drain is cascoded and
M0 drains through a cascode equal to the copies' own. The pin cascode's low figure on the slow,
cold corner (1.9 V) costs little, because the cascode only holds the pin mirror's drain.
The cascodes in the diode legs (XMPCD, XMC0, XMNC) read near zero wherever they sit in
triode at this current, which is their intended state there: the diode above them is
then a plain one.
