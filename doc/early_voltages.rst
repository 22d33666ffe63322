Early voltages at the operating point
=====================================

The table gives VA = ID/gds of every loop and mirror device at its own bias, with 300 nA
at 45 degrees on the inputs, at the three corners (tt: 27 C, 1.2 V; ss: -20 C, 1.08 V;
ff: 85 C, 1.32 V). The figures come from the run ``make early``, which is
``signoff sim signoff/ditvecmag.toml early --corner CORNER`` at each corner, with the
extracted core (its devices are read through the replicas in ``benches/core_replica.sp``).
The bench reads ``ids`` and ``gds`` from the PSP model. Each device carries about
213 nA (M0 and its copy 300 nA, MC1 150 nA). The second channel's devices mirror the
first and are not listed.

====================  ========  =======  =======  =======  =======  =======  =======
                                tt                ss                ff
device                type      VDS      VA       VDS      VA       VDS      VA
                                (V)      (V)      (V)      (V)      (V)      (V)
====================  ========  =======  =======  =======  =======  =======  =======
MB1                   lv PMOS   0.292    38.3     0.374    40.6     0.190    19.0
MA1                   lv PMOS   0.292    38.3     0.374    40.6     0.190    19.0
M0                    lv PMOS   0.304    34.4     0.384    35.6     0.205    21.3
MC1                   lv PMOS   0.415    66.1     0.306    38.4     0.545    88.1
MO1                   lv PMOS   0.281    31.6     0.304    27.7     0.257    32.9
pin diode XMPD        lv PMOS   0.352    40.1     0.426    40.7     0.261    32.6
pin output XMPO       lv PMOS   0.356    40.5     0.366    34.4     0.349    47.2
pin cascode XMPC      lv PMOS   0.375    19.1     0.143    4.7      0.628    39.2
DC cascode XMCD       lv PMOS   0.482    20.2     0.390    15.7     0.571    24.1
IOUT cascode XMCA     lv PMOS   0.726    53.4     0.507    32.2     0.955    72.5
return diode XMND     hv NMOS   0.469    90.0     0.572    74.4     0.342    102.9
return output XMNO    hv NMOS   0.617    100.1    0.332    57.3     0.939    145.7
====================  ========  =======  =======  =======  =======  =======  =======

The thick-oxide return reaches 57 to 146 V, so a plain return at Q costs under 1 % across
the corners, where the lv NMOS of the first cut had about 1 V. The lv PMOS loop devices
and copies sit between 19 and 41 V at L = 4.5 um, which is why MC's drain is cascoded and
the copies' drains are held near M0's level. The pin cascode's low figure on the slow,
cold corner (4.7 V) costs little, because the cascode only holds the pin mirror's drain.
