[[spec]
name = "comparator_mismatch"
