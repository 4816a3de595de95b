| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, least value across 76 to 77 GHz | at least 8 | 10.1 | dB | slow | 10.1 | 17.7 | met on the schematic |
| sigma of S21 at 76.5 GHz over mismatch | no limit | 0.21856 | dB | tt, sigma of 30 samples | 0.21856 | 0.21856 | measured on the schematic (stretch) |
