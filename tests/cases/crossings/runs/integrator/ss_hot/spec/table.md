| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| integrator_charge | no limit | -0.12378 | fC | ss_hot | -0.12378 | -0.12378 | measured on the schematic (stretch) |
