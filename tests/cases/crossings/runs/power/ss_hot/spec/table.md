| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| analog converting power | at most 25 | 26.517 | uW | ss_hot | 26.517 | 26.517 | missed on the schematic |
| stretch goal for the analog converting power | at most 12 | 26.517 | uW | ss_hot | 26.517 | 26.517 | missed on the schematic (stretch) |
