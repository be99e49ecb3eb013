# Branching tree of the reference page (section "A branching tree"). The copy of the page has
# lost its element values, so these are our own: R1 = 1, R2 = 2, R3 = 3 kohm and
# C1 = 1, C2 = 2, C3 = 3 pF. The reference Elmore delays are the page's relations
# T1 = R1 (C1 + C2 + C3), T2 = T1 + R2 C2 and T3 = T1 + R3 C3 at these values.
net = "branch3"
spef = "branch3.spef"
driver = "drv:Y"
driver_resistance = 1000.0        # R1, the edge from the source
sinks = ["ld2:A", "ld3:A"]
resistors = [
    ["R2", "drv:Y", "ld2:A", 2000.0],
    ["R3", "drv:Y", "ld3:A", 3000.0],
]
capacitors = [
    ["C1", "drv:Y", 1e-12],
    ["C2", "ld2:A", 2e-12],
    ["C3", "ld3:A", 3e-12],
]

[reference]
source = "RC tree model, section A branching tree, with our own values"
elmore = {"drv:Y" = 6e-9, "ld2:A" = 10e-9, "ld3:A" = 15e-9}
