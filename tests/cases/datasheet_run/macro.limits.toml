[[corner]]
name = "typ_1p20V_27C"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_1p08V_m40C"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "fast_1p32V_125C"
process = "ff"
vdd = 1.32
temp = 125

[[spec]]
name = "cycle_time"
figure = "cycle.search_cycle_ns"
max = 3.0
unit = "ns"
corners = ["slow_1p08V_m40C"]
about = "CLK rising to READY"

[[spec]]
name = "cycle_stretch"
figure = "cycle.search_cycle_ns"
max = 2.0
unit = "ns"
stretch = true
corners = ["slow_1p08V_m40C"]
about = "stretch: CLK rising to READY"

[[spec]]
name = "spread"
figure = "detect.detect_ns"
statistic = "sigma/mean"
max = 0.1
samples = 3
about = "detect spread"

[[spec]]
name = "slack"
figure = "detect.latch_slack_ns"
min = 0
unit = "ns"
samples = 3
about = "LATCH slack"

[[spec]]
name = "current_ratio"
figure = "sa_loop.n1_current_ratio"
min = 2
about = "N1 against the miss current"

[[spec]]
name = "miss_ratio"
figure = "sa_loop.keeper_miss_ratio"
min = 3
about = "miss current against the keeper"

[[spec]]
name = "model_agreement"
figure = "model.search_time_error_pct"
max = 10
unit = "%"
about = "model against transistors"

[[spec]]
name = "energy"
figure = "energy.energy_fj_per_bit"
max = 12
unit = "fJ"
corners = ["typ_1p20V_27C"]
about = "energy per bit"
