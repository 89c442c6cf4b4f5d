kind = "models"
kit = "sky130"

[models]
no_liberty = "test case"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vddd = 1.8}

[[spec]]
name = "startup"
figure = "startup.bias_ua"
min = 0.1
unit = "uA"
about = "unit bias current after a slow supply ramp"

[[spec]]
name = "power"
figure = "power.power_uw"
max = 25
unit = "uW"
corners = ["tt"]
reason = "stated at the typical corner"
about = "analog converting power"

[[spec]]
name = "power_stretch"
figure = "power.power_uw"
max = 12
unit = "uW"
corners = ["tt"]
stretch = true
about = "stretch goal for the analog converting power"

[[spec]]
name = "ratio_sigma"
figure = "ratio.error_pct"
max = 1.0
samples = 30
statistic = "sigma"
