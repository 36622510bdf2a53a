| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth of the transimpedance, 1 pF source | at least 200 | 308.32 | kHz | ss | 308.32 | 450.88 | met on the schematic |
| input-referred noise, 100 Hz to 100 kHz # not a comment | at most 12 | 9.5838 | pA | ff temp=70 | 7.8737 | 9.5838 | met on the schematic |
| dc_offset | at least -50, at most 50 | -3.5106 | mV | ss | -3.5106 | 2.0041 | met on the schematic |
| back within 50 mV after a 1 nA step, on the model | at most 300 | 231.5 | ms | ss | 120.7 | 231.5 | met on the schematic |
| self-checking bench and reset test in Icarus | at most 0 |  |  |  |  |  | not measured |
| bandwidth_stretch | at least 1000 | 308.32 | kHz | ss | 308.32 | 450.88 | missed on the schematic (stretch) |
| sigma over mean of the leakage read | at most 0.02 | 0.091572 |  | tt, sigma/mean of 20 samples | 0.091572 | 0.091572 | missed on the schematic (stretch) |
