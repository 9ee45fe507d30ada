| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Slicer offset after trim, input-referred, worst sample | at most 12 | 13 | mV | tt sample 2 | 0.75 | 13 | not met on the schematic |
| Slicer offset before trim, sigma (reported) | no limit | 16 | mV | tt, sigma of 3 samples | 16 | 16 | measured on the schematic (stretch) |
| Slicer offset trim range, smaller of the two directions | at least 40 | 62.5 | mV | tt | 62.5 | 62.5 | met on the schematic |
