# Sizes that `make check-devices` draws with HIMPL and with the kit's SG13_dev PCells.
# Each kind lists its minimum and its largest test cell.

[[size]]
device = "npn13G2"
nx = 1

[[size]]
device = "npn13G2"
nx = 4

[[size]]
device = "npn13G2"
nx = 10

[[size]]
device = "rppd"
w = 0.5
l = 0.5

[[size]]
device = "rppd"
w = 1.0
l = 2.0

[[size]]
device = "rppd"
w = 4.0
l = 4.0

[[size]]
device = "rppd"
w = 2.0
l = 20.0

[[size]]
device = "cap_cmim"
w = 1.14
l = 1.145

[[size]]
device = "cap_cmim"
w = 5.0
l = 5.0

[[size]]
device = "cap_cmim"
w = 20.0
l = 20.0
