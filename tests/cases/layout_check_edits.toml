# test input: changes to a freshly drawn cell's GDS (or to the floorplan it is drawn from, past the
# generator's own refusals), each of which `ellnoisesizer check CELL` must fail with a line holding "says"

[[case]]
name = "empty top cell"
cell = "resistor_sampler"
edit = "empty"
says = "holds no gate and no resistor segment, so nothing can be checked"

[[case]]
name = "empty top cell of a transistor cell"
cell = "mirror_synapse"
edit = "empty"
says = "holds no gate and no resistor segment, so nothing can be checked"

[[case]]
name = "segment body removed"
cell = "resistor_sampler"
edit = "remove_body"
segment = 2
says = "resistor r: no segments in series join a to b in the GDS (from a: 1 segment to unlabelled net"

[[case]]
name = "segment marker removed"
cell = "resistor_sampler"
edit = "remove_marker"
segment = 3
says = "resistor r: 3 segments drawn in series from a to b, the floorplan lists 4"

[[case]]
name = "segment body removed in the bias"
cell = "beta_bias"
edit = "remove_body"
segment = 20
says = "resistor r: no segments in series join rs to vss in the GDS (from rs: 19 segments to unlabelled net"

[[case]]
name = "gate outside every ring"
cell = "mirror_synapse"
edit = "gate_outside"
says = "lies in no ring"

[[case]]
name = "well cut to the ring"
cell = "mirror_synapse"
edit = "well_to_ring"
says = "pfet gate at (7.59, 1.225) um lies outside every n-well"

[[case]]
name = "outer p ring on vdd"
cell = "mirror_synapse"
edit = "ring_nets"
group = "mirror"
nets = ["vdd", "vdd"]
says = "is on vdd, where every p ring must be on vss"

[[case]]
name = "outer p ring on a signal net"
cell = "device_sampler"
edit = "ring_nets"
group = "p"
nets = ["vdd", "p_d"]
says = "is on p_d, where every p ring must be on vss"

[[case]]
name = "pfet rings on the wrong rails"
cell = "mirror_synapse"
edit = "ring_nets"
group = "mirror"
nets = ["vss", "vdd"]
says = "is on vss, where every n ring must be on vdd"

[[case]]
name = "lvt marker removed"
cell = "device_sampler"
edit = "remove_layer"
layer = "lvtn.drawing"
says = "group nl: M1 at (18.86, 1.015) um is drawn as nfet_01v8, where the group is nfet_01v8_lvt"

[[case]]
name = "n-well over an nfet group"
cell = "device_sampler"
edit = "well_over_first_group"
says = "nfet gate at (2.3, 1.015) um lies in an n-well"

[[case]]
name = "gap in a resistor's ring"
cell = "resistor_sampler"
edit = "ring_gap"
says = "resistor r: closed guard rings around the resistor, inside out: none; the floorplan has p (vss)"

[[case]]
name = "gap in the shared n ring of a cell drawn in regions"
cell = "spike_comparator"
edit = "ring_gap"
ring = "n"
says = "group gain: closed guard rings around the group, inside out: p (vss); the floorplan has n (vdd), p (vss)"

[[case]]
name = "gap in the outer p ring of a cell drawn in regions"
cell = "spike_comparator"
edit = "ring_gap"
ring = "p"
says = "group tail: no closed guard ring lies around its units"
