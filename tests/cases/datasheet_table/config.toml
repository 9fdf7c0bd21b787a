include = "tests/cases/datasheet_table/limits.toml"

[[spec]]
name = "divider_bursts"
figure = "divider_rest.burst_cycles_min"
min = 30
unit = "cycles"
about = "Fewest RFOUT cycles in a burst"

[[spec]]
name = "false_untrimmed"
figure = "detect.false_untrimmed"
stretch = true
statistic = "mean"
samples = 30
about = "Share of samples that fire untrimmed"
