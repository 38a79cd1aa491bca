| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain span over vctrl 0.2 to 1.0 V | at least 40 | 40.2 | dB | tt vdd=1.3 | 40.2 | 43 | met on the schematic |
| Maximum gain (vctrl 1.0 V) | at least 38, at most 46 | 45.5 | dB | tt vdd=1.3 | 39 | 45.5 | met on the schematic |
| Upper -3 dB frequency at maximum gain | at least 4 | 20 | MHz | tt | 20 | 20 | met on the schematic |
| Residual differential output offset at maximum gain, loop closed, untrimmed, every mismatch sample | at most 20 | 4 | mV | tt sample 2 | 2 | 4 | met on the schematic |
| HD3 at 300 mVpp differential output, 1 MHz, vctrl 1.0 V | at most -40 | -45 | dBc | slow_cold | -52 | -45 | met on the schematic |
| Largest difference between the Verilog-A model and the transistors on gain against control | at most 1 |  | dB |  |  |  | not measured |
| Gain span in every sample of the fixed-seed mismatch run | at least 40 | 37.5 | dB | tt sample 2 | 37.5 | 41 | missed on the schematic |
