# Two corners and three samples, for tests/test_datasheet.py.
[[corner]]
name = "tt"

[[corner]]
name = "slow"

[[spec]]
name = "supply_current"
figure = "op.idd_ma"
max = 12
unit = "mA"
about = "DC current from the supply"

[[spec]]
name = "offset"
figure = "lo.offset_mv"
min = -30
max = 30
samples = 3
statistic = "3sigma"
unit = "mV"
about = "differential IF output DC"

[[spec]]
name = "lo_isolation"
figure = "lo.iso_db"
min = 35
samples = 3
unit = "dB"
about = "LO over IF at 10 GHz; worst of 3"

[[spec]]
name = "iip3"
figure = "iip3.iip3_dbm"
min = 0
stretch = true
