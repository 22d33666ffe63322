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

Figures, one run each of ``make crossings`` on revision ffb812d, before the third
channel. The crossings have not been run since, and the rest of this page is of that
revision too unless it names this revision's final sign-off run. The third channel adds
leakage at 85 C, so the hot crossings may read higher on this revision than the table
gives: at the fast, hot corner of CI the error at 30 nA went from 5.99 % in the final
sign-off run of ffb812d to 6.47 % in this revision's.

=====================  ========  ========  ========  ========  ========  ========  ======  ======  ========  ========
corner                 error     error     error     headroom  start-up  final     window  window  settling  start-up
                       100 nA    30 nA     10 nA     (mV)      (us)      error     low     high    (us)      peak
                       to 1 uA   (%)       (%)                           (%)       (%)     (%)               (%)
                       (%)
=====================  ========  ========  ========  ========  ========  ========  ======  ======  ========  ========
ss_m20C_1v32           1.88      0.39      0.79      66.2      32.6      0.65      6.05    3.31    10.05     1.95
ff_85C_1v08            1.68      5.70      21.3      -129.3    8.4       0.50      6.39    3.00    14.69     0.92
ss_85C_1v08            1.26      1.34      3.42      -3.0      20.8      0.23      5.81    3.53    14.31     0.96
ss_m20C_1v08_bcs       1.90      0.33      0.62      57.7      25.0      0.64      5.57    3.75    10.05     2.54
ff_85C_1v32_wcs        1.84      5.89      21.0      -240.4    16.5      0.64      6.92    2.49    14.65     0.84
=====================  ========  ========  ========  ========  ========  ========  ======  ======  ========  ========

The start-up time is after a 10 us ramp, and after a 1 ms ramp it is zero at every
crossing. The start-up peak is Iout's largest value above its final value from the moment
VDD reaches 1.08 V, over 10 us and 1 ms ramps at 0 and 45 degrees (the startup_peak row's
figure, at most 4 %). The start-up now includes the ready delay, which is why it is longer
than the 5 to 14 us of the revision before the power-down circuits. The final error is the
startup_final_error row's figure. The window margins are nominal (no mismatch). Every
block worked at every crossing, the comparator decided both references the right way
round, and every locked row that these benches hold was met. The power-down figures at
the crossings are in the datasheet.

The headroom bench reads negative at three crossings. On the two fast, hot ones the
least device is the return diode's cascode XMNC at 45 degrees. There Q lies above the
return diode at 1.4 uA, so the cascode sits in triode on purpose and the diode is a plain
one (it reads -237 mV at the fast corner of CI as well, where no row judges headroom).
On ss, 85 C, 1.08 V the pin diode XMPD is 3 mV short of saturation at 0 degrees. Its
copy XMPO shares its drain level through the equal cascodes, so the pair still matches,
and the error there is 1.26 %. The headroom row's own corner, ss, -20 C, 1.08 V, reads
64.4 mV in the final sign-off runs of ffb812d and of this revision. These are listed in
``signoff/pending``.

With the passives at bcs on the slow, cold corner the headroom is 57.7 mV against
64.4 mV with wcs. In the final sign-off run of ffb812d the least device at wcs was the
IOUT_PAD copy's cascode XMCB at 90 degrees, which sits behind its output gate; the crossing
run's least device was not kept. Before the power-down circuits the least device was the
pin cascode XMPC at 0 degrees in both. We
traced it on the revision before the drain-level changes, where the margins were 29.0 and
37.6 mV. The rppd resistor of the beta multiplier is lower at bcs, so the bias current
was 86.4 nA against 70.9 nA, VBCI sat 8.7 mV lower (the thick-oxide diode at 22 % more
current), the copy's drain A followed it by 8.6 mV, and XMPC lost that much VSD (130.9
against 139.5 mV) above the return diode, whose level did not move.

In the final sign-off run of ffb812d the slow, cold corner of CI was the hardest case for
the error (1.99 %), and the fast, hot one for the error at 30 nA (5.99 %). In this
revision's final sign-off run, whose figures are in the README, the fast, hot corner is
the hardest for both. The error at 10 nA is only a stretch row at the typical corner.
