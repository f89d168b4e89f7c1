| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output current against four times the input current without mismatch, every corner | at least -0.1, at most 0.1 | -0.02 | p.e. | ff_hot | -0.02 | -0.007 | met |
