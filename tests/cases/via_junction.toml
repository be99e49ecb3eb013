# A met1 wire rises through a 4.5 ohm via to a met2 junction that holds no capacitance,
# one met2 branch drops through a second via whose top is a bare series node, and a
# further met2 junction holds no capacitance either. The three uncharged nodes must be
# removed exactly before the eigen-decomposition.
net = "via_junction"
spef = "via_junction.spef"
driver = "drv:Y"
driver_resistance = 2000.0
sinks = ["ld1:A", "ld2:A", "ld3:A"]
resistors = [
    ["R1", "drv:Y", "via_junction:1", 120.0],
    ["V1", "via_junction:1", "via_junction:2", 4.5],
    ["R2", "via_junction:2", "via_junction:3", 80.0],
    ["R3", "via_junction:3", "ld1:A", 60.0],
    ["R4", "via_junction:2", "via_junction:4", 95.0],
    ["V2", "via_junction:4", "via_junction:5", 4.5],
    ["R6", "via_junction:5", "ld2:A", 40.0],
    ["R7", "via_junction:4", "ld3:A", 70.0],
]
capacitors = [
    ["C1", "drv:Y", 1.5e-15],
    ["C2", "via_junction:1", 3.0e-15],
    ["C3", "via_junction:3", 2.5e-15],
    ["C4", "ld1:A", 1.8e-15],
    ["C5", "ld2:A", 2.2e-15],
    ["C6", "ld3:A", 1.6e-15],
]
