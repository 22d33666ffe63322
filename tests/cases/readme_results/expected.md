| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| magnitude error (error_range) | at most 4 % | 1.28 % | 1.99 % | 1.90 % | met |
| magnitude error, stretch (error_range_stretch) | at most 1.5 %, tt | 1.28 % | | | met, gates nothing |
| start-up (startup) | at most 50 us | 23.2 us | 32.0 us | 10.0 us | met |
| supply current (supply_current) | at most 20 uA, tt | 8.34 uA | | | met |
| sequencer (logic_bench, logic_reset) | 0 failures, 0 unknown bits | 0, 0 | | | met |
| own: window high margin, 100 samples (window_high_margin) | at least 0 % | 0.65 % | 0.26 % | 0.54 % | met |
| own: supply current in power-down, typical (pd_current_typical) | at most 10 nA, tt | 3.48 nA | | | met |
| own: supply current in power-down (pd_current) | at most 150 nA | 3.5 nA | 0.8 nA | 103.5 nA | missed (model) |
