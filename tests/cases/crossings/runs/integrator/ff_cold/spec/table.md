| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| integrator_charge | no limit | 0.17791 | fC | ff_cold | 0.17791 | 0.17791 | measured on the schematic (stretch) |
