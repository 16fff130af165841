kind = "analog"
kit = "sky130"

[library]
cells = ["disc"]

[[bench]]
name = "disc_latency"
deck = "benches/disc_latency.sp"

[[spec]]
name = "latency"
figure = "disc_latency.latency_ns"
max = 60
about = "Disc alone, 20 mV step"
