kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 0

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 105

[[spec]]
name = "spread"
about = "error against the typical 27 C value"
figure = "sweep.error_pct"
min = -5
max = 5
unit = "%"
at = {temp = [0, 27, 105]}

[[spec]]
name = "spread_stretch"
about = "error against the typical 27 C value, stretch bound"
figure = "sweep.error_pct"
min = -3
max = 3
unit = "%"
at = {temp = [0, 27, 105]}
stretch = true

[[spec]]
name = "settle"
about = "time constant after one step"
figure = "step.tau_ns"
max = 100
unit = "ns"

[[spec]]
name = "agreement"
about = "model against transistors"
figure = "model.disagreement_pct"
max = 1
unit = "%"
