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

Figures, one run each of ``make crossings`` on this revision (the start-up bench again
after the bias gained its cascode-line pull-downs):

=====================  ========  ========  ========  ========  =======  ========  ======  ======  ========
corner                 error     error     error     headroom  start-up final     window  window  settling
                       100 nA    30 nA     10 nA     (mV)      (us)     error     low     high    (us)
                       to 1 uA   (%)       (%)                          (%)       (%)     (%)
                       (%)
=====================  ========  ========  ========  ========  =======  ========  ======  ======  ========
ss_m20C_1v32           1.89      0.38      0.79      66.2      11.5     0.63      6.05    3.31    10.05
ff_85C_1v08            1.67      5.66      21.2      -129.3    5.3      0.49      6.39    3.01    14.69
ss_85C_1v08            1.26      1.33      3.37      -3.0      11.1     0.23      5.81    3.54    14.31
ss_m20C_1v08_bcs       1.90      0.33      0.62      58.7      13.9     0.64      5.57    3.75    10.07
ff_85C_1v32_wcs        1.82      5.82      20.8      -240.4    5.3      0.64      6.92    2.52    14.65
=====================  ========  ========  ========  ========  =======  ========  ======  ======  ========

The start-up figures are after a 10 us ramp. After a 1 ms ramp Iout was within 1 % at
the end of the ramp at every crossing, and the bias ended within 0.001 % of its running
value. During a 10 us ramp Iout peaks 79 to 213 % above its final value before it
settles (peak_pct), and 2.4 to 7.3 % during a 1 ms ramp; the review finding D1 in
``design_review.rst`` has the cause. The window margins are nominal (no mismatch). Every
block worked at every crossing, the comparator decided both references the right way
round, and every locked row that these benches hold was met.

The headroom bench reads negative at three crossings. On the two fast, hot ones the
least device is the return diode's cascode XMNC at 45 degrees. There Q lies above the
return diode at 1.4 uA, so the cascode sits in triode on purpose and the diode is a plain
one (it reads -237 mV at the fast corner of CI as well, where no row judges headroom).
On ss, 85 C, 1.08 V the pin diode XMPD is 3 mV short of saturation at 0 degrees. Its
copy XMPO shares its drain level through the equal cascodes, so the pair still matches,
and the error there is 1.26 %. The headroom row's own corner, ss, -20 C, 1.08 V, reads
67.3 mV. These are listed in ``signoff/pending``.

With the passives at bcs on the slow, cold corner the headroom is 58.7 mV against
67.3 mV with wcs, and the least device is the pin cascode XMPC at 0 degrees in both. We
traced it on the revision before the drain-level changes, where the margins were 29.0 and
37.6 mV. The rppd resistor of the beta multiplier is lower at bcs, so the bias current
was 86.4 nA against 70.9 nA, VBCI sat 8.7 mV lower (the thick-oxide diode at 22 % more
current), the copy's drain A followed it by 8.6 mV, and XMPC lost that much VSD (130.9
against 139.5 mV) above the return diode, whose level did not move.

The slow, cold corner of CI stays the hardest case for the error (1.99 %), and the fast,
hot one for the error at 30 nA (5.92 %). The error at 10 nA is only a stretch row at the
typical corner.
