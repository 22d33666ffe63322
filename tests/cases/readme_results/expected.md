| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| magnitude error, 100 nA to 1 uA (error_range) | at most 4 % | 1.28 % | 1.99 % | 1.88 % | met |
| magnitude error at 30 nA (error_30n) | at most 8 % | 0.82 % | 0.30 % | 5.92 % | met |
| magnitude error, stretch (error_range_stretch) | at most 1.5 %, tt | 1.28 % | | | met, gates nothing |
| magnitude error at 10 nA, stretch (error_10n_stretch) | at most 8 %, tt | 1.41 % | | | met, gates nothing |
| mismatch sigma at 45 degrees, 300 nA, 20 samples (mismatch_sigma) | at most 3 % | 0.87 % | | | met |
| settling to 1 % after 1 uA to 100 nA (settling) | at most 20 us | 12.0 us | 10.1 us | 14.7 us | met |
| overshoot after the steps, 100 nA to 1.4 uA (stability) | at most 10 % | 0.00002 % | 0.00002 % | 0.00002 % | met |
| start-up after a 10 us or 1 ms supply ramp (startup) | at most 50 us | 8.6 us | 15.6 us | 5.1 us | met |
| Iout change over 1.08 to 1.32 V (supply_rejection) | at most 2 % | 0.30 % | 0.17 % | 0.32 % | met |
| supply current at 1 uA (supply_current) | at most 20 uA, tt | 7.35 uA | | | met |
| least saturation margin at 1.4 uA (headroom) | at least 0 mV, ss | | 67.3 mV | | met |
| whole circuit, turning inputs, typical (function_typical) | at most 4 %, tt | 1.00 % | | | met |
| whole circuit, turning inputs (function) | at most 4 % | 1.00 % | 0.83 % | 1.31 % | met |
| test-mode error, worst code (test_mode_error) | at most 5 % | 1.17 % | 1.36 % | 1.77 % | met |
| pass bit (test_mode_pass) | at least 1 | 1 | 1 | 1 | met |
| model against transistors, of 1 uA (model_agreement) | at most 0.5 %, tt | 0.067 % | | | met (model) |
| sequencer testbench and reset test in Icarus (logic_bench, logic_reset) | 0 failures, 0 unknown output bits | 0, 0 | | | met |
| sequencer in the stock flow (logic_routing, logic_slack_slow, logic_slack_fast) | 0 violations, slack at least 0 | 0, 0.355 ns slow, 0.118 ns fast | | | met |
| own: final Iout error after start-up (startup_final_error) | at most 4 % | 0.25 % | 0.68 % | 0.70 % | met |
| own: bias current after start-up (startup_bias) | at most 3 % | 0.00004 % | 0.0009 % | 0.0003 % | met |
| own: window low margin, codes 0 and 3, mean less 3 sigma, 100 samples (window_low_margin) | at least 0 % | 1.63 % | 0.96 % | 2.57 % | met |
| own: window high margin, codes 0 and 3, mean less 3 sigma, 100 samples (window_high_margin) | at least 0 % | 0.87 % | 0.53 % | 0.71 % | met |
