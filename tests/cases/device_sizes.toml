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

[[size]]
device = "sg13_hv_nmos"
w = 0.3
l = 0.45
ng = 1

[[size]]
device = "sg13_hv_nmos"
w = 1.0
l = 0.45
ng = 8

[[size]]
device = "sg13_hv_nmos"
w = 2.0
l = 1.0
ng = 3

[[size]]
device = "sg13_hv_pmos"
w = 0.3
l = 0.4
ng = 1

[[size]]
device = "sg13_hv_pmos"
w = 1.0
l = 0.4
ng = 8

[[size]]
device = "sg13_hv_pmos"
w = 2.0
l = 1.0
ng = 3
