Crossings
=========

The corners of CI are the specification's typical, slow-cold-low and fast-hot-high
points. Before the corners counted as closed we ran each block's shortest bench once at
the crossings the specification's ranges allow, outside CI, with ``make crossings``. It
runs ``signoff sim crossings/crossings.toml BENCH --corner CORNER --samples 0`` for the
magnitude bench (input mirrors, core and output mirror), the headroom bench (signal-path
saturation), the start-up bench (bias), the window bench (test DAC and comparator, code 0,
nominal devices) and the settling bench, at the five corners below. Every bench ran with
the extracted core.

=====================  =======  =====  ===========  ======  ==========
corner                 process  temp   supply (V)   res,    note
                                (C)                 cap
=====================  =======  =====  ===========  ======  ==========
ss_m20C_1v32           ss       -20    1.32         wcs     slow and cold at high supply
ff_85C_1v08            ff       85     1.08         bcs     fast and hot at low supply
ss_85C_1v08            ss       85     1.08         wcs     slow and hot
ss_m20C_1v08_bcs       ss       -20    1.08         bcs     passives against the MOS corner
ff_85C_1v32_wcs        ff       85     1.32         wcs     passives against the MOS corner
=====================  =======  =====  ===========  ======  ==========

Figures, one run each:

=====================  ========  ========  ========  ========  =======  ========  ======  ======  ========
corner                 error     error     error     headroom  start-up final     window  window  settling
                       100 nA    30 nA     10 nA     (mV)      (us)     error     low     high    (us)
                       to 1 uA   (%)       (%)                          (%)       (%)     (%)
                       (%)
=====================  ========  ========  ========  ========  =======  ========  ======  ======  ========
ss_m20C_1v32           2.96      0.42      0.80      131.3     21.0     1.02      6.04    3.33    9.43
ff_85C_1v08            1.76      5.70      21.3      57.9      6.4      0.59      6.52    2.89    13.81
ss_85C_1v08            2.24      1.40      3.50      44.5      15.7     0.43      5.84    3.52    13.59
ss_m20C_1v08_bcs       3.53      0.18      0.52      29.0      23.0     1.35      5.25    4.05    9.47
ff_85C_1v32_wcs        1.92      5.89      21.0      51.0      6.1      0.72      7.06    2.40    13.75
=====================  ========  ========  ========  ========  =======  ========  ======  ======  ========

The start-up figures are after a 10 us ramp. After a 1 ms ramp Iout was within 1 % at
the end of the ramp at every crossing, and the bias ended within 0.001 % of its running
value. The window margins are nominal (no mismatch). Every block worked at every
crossing, the comparator decided both references the right way round, and every locked
row that these benches hold was met, so no crossing became a row of its own. The error at
10 nA is only a stretch row at the typical corner. The slow, cold corner of CI stays the
hardest case for the error (3.64 %), and the fast, hot one for the error at 30 nA
(5.98 %). The headroom is least with the passives at bcs on the slow, cold corner,
29.0 mV against 37.6 mV with wcs, which we have not traced further.
