| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulation-loop phase margin with the SiPM model attached | at least 50 | 58.4 | deg | ff_cold | 58.4 | 65.4 | met on the schematic |
| Input resistance at 1 MHz | at most 10 | 5.94 | Ohm | ss_hot | 1.8 | 5.94 | met on the schematic |
| Single-cell 10 to 90% rise at the comparator input | at most 10 | 9.52 | ns | ss_cold | 4.16 | 9.52 | met on the schematic |
| Threshold offset before trim, sigma over mismatch samples | at most 0.5 | 0.31 | p.e. | tt, sigma of 4 samples | 0.31 | 0.31 | met on the schematic |
| Threshold DAC differential nonlinearity, worst code | at most 0.5 | 0.3 | LSB | tt | 0.3 | 0.3 | met on the schematic |
| Model against transistors, single-photoelectron peak at the comparator input | at most 10 |  | % |  |  |  | not measured |
| Regulation-loop phase margin with 1 pF of pad in place of the detector | at least 45 | 40 | deg | ff_cold | 40 | 64.3 | missed on the schematic |
