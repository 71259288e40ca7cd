# Matching description of the test block that tests/test_matching.py draws: the quad is Q1 Q2 Q3 Q4 over
# Q4 Q3 Q2 Q1 with a full dummy border, the load one row A B B A with a dummy at each end.
#
# schematic names the netlist that the kit's LVS deck compares the layout with (SPICE with X calls, or CDL),
# relative to this file. Each group lists its members by schematic instance names, every dummy site as a point
# in µm inside the device expected there with its kind and size, and optionally its tolerance, the largest
# centroid error in µm (one database grid step if left out).
schematic = "block.spice"

[[group]]
name = "quad"
members = { Q1 = ["XQ1A", "XQ1B"], Q2 = ["XQ2A", "XQ2B"], Q3 = ["XQ3A", "XQ3B"], Q4 = ["XQ4A", "XQ4B"] }
dummies = [
    { at = [0.0, 0.0], kind = "npn13G2", Nx = 1 },
    { at = [7.0, 0.0], kind = "npn13G2", Nx = 1 },
    { at = [14.0, 0.0], kind = "npn13G2", Nx = 1 },
    { at = [21.0, 0.0], kind = "npn13G2", Nx = 1 },
    { at = [28.0, 0.0], kind = "npn13G2", Nx = 1 },
    { at = [35.0, 0.0], kind = "npn13G2", Nx = 1 },
    { at = [0.0, 8.0], kind = "npn13G2", Nx = 1 },
    { at = [35.0, 8.0], kind = "npn13G2", Nx = 1 },
    { at = [0.0, 16.0], kind = "npn13G2", Nx = 1 },
    { at = [35.0, 16.0], kind = "npn13G2", Nx = 1 },
    { at = [0.0, 24.0], kind = "npn13G2", Nx = 1 },
    { at = [7.0, 24.0], kind = "npn13G2", Nx = 1 },
    { at = [14.0, 24.0], kind = "npn13G2", Nx = 1 },
    { at = [21.0, 24.0], kind = "npn13G2", Nx = 1 },
    { at = [28.0, 24.0], kind = "npn13G2", Nx = 1 },
    { at = [35.0, 24.0], kind = "npn13G2", Nx = 1 },
]

[[group]]
name = "load"
tolerance = 0.005
members = { A = ["XRA1", "XRA2"], B = ["XRB1", "XRB2"] }
dummies = [
    { at = [46.5, 11.0], kind = "rppd", w = 1.0, l = 2.0 },
    { at = [61.5, 11.0], kind = "rppd", w = 1.0, l = 2.0 },
]
