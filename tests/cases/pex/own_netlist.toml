# The mixer simulated on the project's own extracted netlist, for tests/test_pex.py.
include = "signoff/gilbert.limits.toml"
name = "gilbert-own-netlist"

[[cell]]
name = "gilbert"
layout = "build/gds/gilbert.gds"
schematic = "build/gilbert/gilbert.spice"
parasitics = "rc"
extracted = "build/pex/gilbert.spice"

[[bench]]
name = "units"
deck = "tests/cases/pex/units.sp"

[[spec]]
name = "unit_difference"
figure = "units.difference_ua"
corners = ["tt"]
stretch = true

# signoff draws two samples at the least; the test reads the first.
[[spec]]
name = "unit_difference_mismatch"
figure = "units.difference_ua"
samples = 2
corners = ["tt"]
stretch = true
