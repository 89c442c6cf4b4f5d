include = "tests/cases/crossings/limits.toml"

[[cell]]
name = "frontend"
schematic = "spice/frontend.spice"
layout = "build/gds/frontend.gds"

[[cell]]
name = "bias"
schematic = "spice/bias.spice"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 60
res = "high"
cap = "high"
params = {vddd = 1.62}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -20
res = "low"
cap = "low"
params = {vddd = 1.98}

[[spec]]
name = "integrator_charge"
figure = "integrator.charge_fc"
stretch = true
unit = "fC"
