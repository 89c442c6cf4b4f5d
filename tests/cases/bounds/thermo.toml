[[spec]]
name = "integrator_mismatch"
figure = "integrator.charge_fc"
max = 0.060
unit = "fC"

[[spec]]
name = "comparator_mismatch"
figure = "comparator.offset_mv"
max = 12
unit = "mV"
