# test input: cells/mirror_synapse/floorplan.toml with one Latin-1 byte in this comment (1.5 µm)
# PMOS 1:1 mirror synapse: one ABBA row with end dummies, n+ ring to vdd, p+ ring to vss
cell = "mirror_synapse"
kit = "sky130"
ports = ["vdd", "vss", "syn_in", "syn_out"]
route_order = ["syn_in", "syn_out", "vdd"]
track_pitch = 0.46

[[group]]
name = "mirror"
device = "pfet_01v8"
width = "w_mirror"
length = "l_mirror"
rows = 1
source = "vdd"
bulk = "vdd"
dummy = "vdd"
devices.A = { gate = "syn_in", drain = "syn_in", count = 2 }
devices.B = { gate = "syn_in", drain = "syn_out", count = 2 }
ring = [{ kind = "n", net = "vdd" }, { kind = "p", net = "vss" }]
