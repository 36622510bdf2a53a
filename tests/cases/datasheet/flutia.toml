include = "tests/cases/datasheet/limits.toml"

# stretch rows
[[spec]]
name = "bandwidth_stretch"
figure = "ac.bw_khz"
min = 1000
unit = "kHz"
stretch = true

[[spec]]
name = "leak_read_mismatch"
figure = "dcop.leak_read_na"
max = 0.02
about = "sigma over mean of the leakage read"
samples = 20
statistic = "sigma/mean"
stretch = true
