| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| analog converting power | at most 25 | 11.651 | uW | ff_cold | 11.651 | 11.651 | met on the schematic |
| stretch goal for the analog converting power | at most 12 | 11.651 | uW | ff_cold | 11.651 | 11.651 | met on the schematic (stretch) |
