| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| unit bias current after a slow supply ramp | at least 0.1 | 0.25183 | uA | ss_hot | 0.25183 | 0.25183 | met on the schematic |
