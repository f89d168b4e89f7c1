| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Baseline-sink current against four input sinks without mismatch, every corner | at least -0.1, at most 0.1 | -0.02 | p.e. | ff_hot | -0.02 | -0.007 | met |
