# test input: two pfet groups whose vss is held by their p rings alone
cell = "twin_pfet"
kit = "sky130"
ports = ["vdd", "vss", "p_g", "p_d", "q_g", "q_d"]
route_order = ["p_g", "p_d", "q_g", "q_d", "vdd"]
track_pitch = 0.46

[[group]]
name = "p"
device = "pfet_01v8"
width = "w_unit"
length = "l_unit"
rows = 1
source = "vdd"
bulk = "vdd"
dummy = "vdd"
devices.M = { gate = "p_g", drain = "p_d", count = 2 }
ring = [{ kind = "n", net = "vdd" }, { kind = "p", net = "vss" }]

[[group]]
name = "q"
device = "pfet_01v8"
width = "w_unit"
length = "l_unit"
rows = 1
source = "vdd"
bulk = "vdd"
dummy = "vdd"
devices.M = { gate = "q_g", drain = "q_d", count = 2 }
ring = [{ kind = "n", net = "vdd" }, { kind = "p", net = "vss" }]
