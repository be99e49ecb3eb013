# Three-section ladder of the reference page (section "A ladder of three sections")
# with R = 1 kohm and C = 1 pF, stored in SPEF with *R_UNIT 1 KOHM and *C_UNIT 1 FF.
net = "ladder3_kohm"
spef = "ladder3_kohm.spef"
driver = "drv:Y"
driver_resistance = 1000.0        # R1 of the page, the edge from the source
sinks = ["ld:A"]
resistors = [
    ["R2", "drv:Y", "ladder3_kohm:1", 1000.0],
    ["R3", "ladder3_kohm:1", "ld:A", 1000.0],
]
capacitors = [
    ["C1", "drv:Y", 1e-12],
    ["C2", "ladder3_kohm:1", 1e-12],
    ["C3", "ld:A", 1e-12],
]

[reference]
source = "RC tree model, section A ladder of three sections"
elmore = {"drv:Y" = 3e-9, "ladder3_kohm:1" = 5e-9, "ld:A" = 6e-9}
delay = {"drv:Y" = 1.12e-9, "ladder3_kohm:1" = 3.40e-9, "ld:A" = 4.50e-9}
delay_digits = 0.005e-9           # the page gives the 50% delays to two decimals
