# test input: edits of a copy of one cell's floorplan.toml that give names the two views would
# read apart, rings off their rail, or a resistor past its segment count; both `gds` and `netlist`
# must refuse each with a line holding "says". "old" is replaced by "new" everywhere in the file.

[[edit]]
name = "resistor end on an inner net"
cell = "resistor_sampler"
old = 'ends = ["a", "b"]'
new = 'ends = ["a", "r_2"]'
says = "net 'r_2' is also the inner net between segments 2 and 3 of resistor r"

[[edit]]
name = "resistor end on an inner net in other case"
cell = "resistor_sampler"
old = 'ends = ["a", "b"]'
new = 'ends = ["a", "R_3"]'
says = "net 'R_3' is also the inner net between segments 3 and 4 of resistor r"

[[edit]]
name = "bias port renamed onto an inner net"
cell = "beta_bias"
old = "timer"
new = "r_5"
says = "net 'r_5' is also the inner net between segments 5 and 6 of resistor r"

[[edit]]
name = "device letters in two cases"
cell = "mirror_synapse"
old = "devices.B"
new = "devices.a"
says = "instances 'mirror_A1' and 'mirror_a1' are one name to SPICE"

[[edit]]
name = "group names in two cases"
cell = "device_sampler"
old = 'name = "p"'
new = 'name = "N"'
says = "name 'N' is used twice (SPICE reads names without case)"

[[edit]]
name = "nets in two cases"
cell = "mirror_synapse"
old = 'gate = "syn_in", drain = "syn_out"'
new = 'gate = "SYN_IN", drain = "syn_out"'
says = "nets 'SYN_IN' and 'syn_in' are one name to SPICE"

[[edit]]
name = "port in other case than its device net"
cell = "mirror_synapse"
old = 'ports = ["vdd", "vss", "syn_in", "syn_out"]'
new = 'ports = ["vdd", "vss", "syn_in", "SYN_OUT"]'
says = "nets 'SYN_OUT' and 'syn_out' are one name to SPICE"

[[edit]]
name = "instance names that meet"
cell = "mirror_synapse"
old = 'devices.A = { gate = "syn_in", drain = "syn_in", count = 2 }'
new = 'devices.A = { gate = "syn_in", drain = "syn_in", count = 12 }'
also = ['devices.B = { gate = "syn_in", drain = "syn_out", count = 2 }', 'devices.A1 = { gate = "syn_in", drain = "syn_out", count = 12 }']
says = "instances 'mirror_A11' and 'mirror_A11' are one name to SPICE"

[[edit]]
name = "outer p ring on vdd"
cell = "mirror_synapse"
old = '{ kind = "p", net = "vss" }'
new = '{ kind = "p", net = "vdd" }'
says = "group mirror: its p ring is on 'vdd', where every p ring must be on vss"

[[edit]]
name = "outer p ring on a signal net"
cell = "device_sampler"
old = 'ring = [{ kind = "n", net = "vdd" }, { kind = "p", net = "vss" }]'
new = 'ring = [{ kind = "n", net = "vdd" }, { kind = "p", net = "p_d" }]'
says = "group p: its p ring is on 'p_d', where every p ring must be on vss"

[[edit]]
name = "pfet rings on the wrong rails"
cell = "mirror_synapse"
old = 'ring = [{ kind = "n", net = "vdd" }, { kind = "p", net = "vss" }]'
new = 'ring = [{ kind = "n", net = "vss" }, { kind = "p", net = "vdd" }]'
also = ['bulk = "vdd"', 'bulk = "vss"']
says = "group mirror: its n ring is on 'vss', where every n ring must be on vdd"

[[edit]]
name = "resistor ring on the supply"
cell = "resistor_sampler"
old = """bulk = "vss"
ring = [{ kind = "p", net = "vss" }]"""
new = """bulk = "vdd"
ring = [{ kind = "p", net = "vdd" }]"""
says = "resistor r: its p ring is on 'vdd', where every p ring must be on vss"

[[edit]]
name = "ground and supply one net"
cell = "mirror_synapse"
old = 'track_pitch = 0.46'
new = """track_pitch = 0.46
ground = 'VDD'"""
says = "ground and supply are one net ('VDD')"

[[edit]]
name = "resistor past its segment count"
cell = "resistor_sampler"
old = "segments = 4"
new = "segments = 65"
says = "resistor 1: segments = 65 is outside 1 to 64"
