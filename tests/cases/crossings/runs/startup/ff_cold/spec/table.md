| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| unit bias current after a slow supply ramp | at least 0.1 |  |  |  |  |  | not measured |
