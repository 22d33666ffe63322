| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| magnitude error, 100 nA to 1 uA | at most 4 | 1.9887 | % | ss_m20C_1v08 | 1.2829 | 1.9887 | met on the schematic |
| magnitude error, stretch | at most 1.5 | 1.2829 | % | tt_27C_1v20 | 1.2829 | 1.2829 | met on the schematic (stretch) |
| start-up time | at most 50 | 31.98 | us | ss_m20C_1v08 ramp_us=10 | 0 | 31.98 | met on the schematic |
| supply current | at most 20 | 8.3386 | uA | tt_27C_1v20 | 8.3386 | 8.3386 | met on the schematic |
| bench failures | at most 0 | 0 | | tt_27C_1v20 | 0 | 0 | met |
| unknown outputs | at most 0 | 0 | | tt_27C_1v20 | 0 | 0 | met |
| window high margin | at least 0 | 0.26 | % | ss_m20C_1v08 code=0 | 0.26 | 3.3 | met on the schematic |
| supply current in power-down | at most 10 | 3.4797 | nA | tt_27C_1v20 amplitude=1.4142e-06 | 3.4797 | 3.4797 | met on the schematic |
| supply current in power-down | at most 150 | 103.5 | nA | ff_85C_1v32 amplitude=1.4142e-06 | 0.78 | 103.5 | missed on the schematic |
