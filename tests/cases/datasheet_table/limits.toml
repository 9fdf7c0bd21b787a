[[spec]]
name = "latency"
figure = "latency.latency_ns"
max = 300
unit = "ns"
about = "sBB edge to DET"

[[spec]]
name = "power_stretch"
figure = "chain.power_mw"
max = 0.6
stretch = true
unit = "mW"
about = "Average power"
