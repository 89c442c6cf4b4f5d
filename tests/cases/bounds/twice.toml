[[spec]]
name = "comparator_mismatch"
max = 12
unit = "mV"

[[spec]]
name = "comparator_mismatch"
max = 10
unit = "mV"
