[[spec]]
name = "comparator_mismatch"
min = 12
unit = "mV"
