| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 60 GHz | at least 10 | 12.7 | dB | ss_hot | 12.7 | 15.5 | met |
| Noise figure at 60 GHz | at most 6.5 | 4.54 | dB | ss_hot | 3.36 | 4.54 | met |
| Least Rollet K from 1 to 120 GHz, core schematic | at least 1 | 18.3 |  | tt | 18.3 | 21.3 | met |
| DC power against the 9 mW budget | at most 9 | 9.65 | mW | tt | 9.65 | 9.65 | missed (stretch) |
| Correct 3-bit verdicts of 7 cases | at least 7 | 7 |  | tt sample 1 | 7 | 7 | met on the schematic |
| S21 at 60 GHz, model against extracted transistors | at most 1 |  | dB |  |  |  | not measured |
| Drawn core area | no limit | 66683 | um2 | the bounding box of lna60_core | 66683 | 66683 | measured (stretch) |
| Failed checks of the sequencer's bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Largest S22 from 57 to 64 GHz | at most -10 | -10.7 | dB | ss_hot | -14.8 | -10.7 | met |
