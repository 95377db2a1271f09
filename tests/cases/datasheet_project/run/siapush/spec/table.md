| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest 2f0 over the eight band codes and the Vtune range | at most 26.5 | 24.44 | GHz | fast_hot | 23.71 | 24.44 | met on the schematic |
| lowest 2f0 power into 50 ohm over codes and Vtune | at least -10 | -6.35 | dBm | fast_hot | -6.35 | -2.29 | met on the schematic |
| largest untrimmed reading error | at most 30 | 19.79 | mV | tt sample 2 | 7.87 | 19.79 | met on the schematic |
| largest model-to-transistor 2f0 error over the eight codes | at most 1 |  | % |  |  |  | not measured |
| Leeson estimate of 2f0 phase noise at 1 MHz offset | at most -92 | -78.824 | dBc/Hz | tt | -78.824 | -78.824 | missed on the schematic (stretch) |
| failed checks of the self-checking bench around the model | at most 0 | 0 | checks | tt | 0 | 0 | met |
