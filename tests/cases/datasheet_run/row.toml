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

[[bench]]
name = "row_detect"
deck = "row_detect.sp"

[[spec]]
name = "row_spread"
figure = "row_detect.detect_ns"
statistic = "sigma/mean"
max = 0.1
samples = 3
about = "detect spread of the drawn row"
