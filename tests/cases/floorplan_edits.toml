# test input: one-line edits of cells/mirror_synapse (floorplan.toml, or sizes.toml where the
# file says so), each of which the generator must refuse with a message matching "says"

[[edit]]
name = "negative width"
file = "sizes"
old = "w_mirror = 1.5"
new = "w_mirror = -1.5"
says = "w_mirror = -1.5 is not a positive number"

[[edit]]
name = "zero width"
file = "sizes"
old = "w_mirror = 1.5"
new = "w_mirror = 0"
says = "w_mirror = 0 is not a positive number"

[[edit]]
name = "width not a number"
file = "sizes"
old = "w_mirror = 1.5"
new = "w_mirror = nan"
says = "w_mirror = nan is not a positive number"

[[edit]]
name = "length below the models"
file = "sizes"
old = "l_mirror = 10.0"
new = "l_mirror = 0.14"
says = "L = 0.14 um is outside 0.35 to 20"

[[edit]]
name = "width off the grid"
file = "sizes"
old = "w_mirror = 1.5"
new = "w_mirror = 0.4195"
says = "0.4195 um is off the 10 nm grid of drawn sizes"

[[edit]]
name = "lvt pfet below 0.35 um"
file = "floorplan"
old = 'device = "pfet_01v8"'
new = 'device = "pfet_01v8_lvt"'
sizes = "l_mirror = 0.34"
says = "L = 0.34 um is outside 0.35 to 20"

[[edit]]
name = "length past the models"
file = "sizes"
old = "l_mirror = 10.0"
new = "l_mirror = 20.3"
says = "L = 20.3 um is outside 0.35 to 20"

[[edit]]
name = "length of 100 um"
file = "sizes"
old = "l_mirror = 10.0"
new = "l_mirror = 100"
says = "L = 100.0 um is outside 0.35 to 20"

[[edit]]
name = "short gate the contact does not fit"
file = "sizes"
old = "l_mirror = 10.0"
new = "l_mirror = 0.2"
says = "L = 0.2 um is outside 0.35 to 20"

[[edit]]
name = "length on 5 nm but odd"
file = "sizes"
old = "l_mirror = 10.0"
new = "l_mirror = 0.355"
says = "0.355 um is off the 10 nm grid of drawn sizes"

[[edit]]
name = "narrow and long"
file = "sizes"
old = "w_mirror = 1.5"
new = "w_mirror = 0.42"
sizes = "l_mirror = 19.0"
says = "above 18.5 um for W below 0.5 um"

[[edit]]
name = "pfet with only a p ring"
file = "floorplan"
old = 'ring = [{ kind = "n", net = "vdd" }, { kind = "p", net = "vss" }]'
new = 'ring = [{ kind = "p", net = "vss" }]'
says = "a pfet group needs an n ring"

[[edit]]
name = "nfet inside an n ring"
file = "floorplan"
old = 'device = "pfet_01v8"'
new = 'device = "nfet_01v8"'
says = "a nfet group needs a p ring alone"

[[edit]]
name = "bulk on a net no ring carries"
file = "floorplan"
old = 'bulk = "vdd"'
new = 'bulk = "syn_out"'
says = "bulk 'syn_out' is not the net of the n ring"

[[edit]]
name = "track pitch 0.2 um"
file = "floorplan"
old = "track_pitch = 0.46"
new = "track_pitch = 0.2"
says = "track_pitch = 0.2 um is below 0.43 um"

[[edit]]
name = "track pitch 0.3 um"
file = "floorplan"
old = "track_pitch = 0.46"
new = "track_pitch = 0.3"
says = "track_pitch = 0.3 um is below 0.43 um"

[[edit]]
name = "misspelt top key"
file = "floorplan"
old = "track_pitch = 0.46"
new = "track_pitch = 0.46\npin_layr = \"met3\""
says = "unknown key 'pin_layr'"

[[edit]]
name = "misspelt group key"
file = "floorplan"
old = 'width = "w_mirror"'
new = 'widht = "w_mirror"'
says = "unknown key 'widht'"

[[edit]]
name = "port listed twice"
file = "floorplan"
old = 'ports = ["vdd", "vss", "syn_in", "syn_out"]'
new = 'ports = ["vdd", "vss", "syn_in", "syn_out", "vdd"]'
says = "'ports' lists 'vdd' twice"

[[edit]]
name = "no ports"
file = "floorplan"
old = 'ports = ["vdd", "vss", "syn_in", "syn_out"]'
new = "ports = []"
says = "'ports' is empty"

[[edit]]
name = "port with a space"
file = "floorplan"
old = 'ports = ["vdd", "vss", "syn_in", "syn_out"]'
new = 'ports = ["vdd", "vss", "syn in", "syn_out"]'
says = "net 'syn in' is not a plain name"

[[edit]]
name = "port with a slash"
file = "floorplan"
old = 'ports = ["vdd", "vss", "syn_in", "syn_out"]'
new = 'ports = ["vdd", "vss", "syn/in", "syn_out"]'
says = "net 'syn/in' is not a plain name"

[[edit]]
name = "a hundred million units"
file = "floorplan"
old = 'devices.A = { gate = "syn_in", drain = "syn_in", count = 2 }'
new = 'devices.A = { gate = "syn_in", drain = "syn_in", count = 100000000 }'
says = "count = 100000000 is above 64"

[[edit]]
name = "size symbol that sizes.toml lacks"
file = "floorplan"
old = 'width = "w_mirror"'
new = 'width = "w_unit"'
says = "names size 'w_unit', which sizes.toml does not give"

[[edit]]
name = "size given as a number in the floorplan"
file = "floorplan"
old = 'width = "w_mirror"'
new = "width = 1.5"
says = "'width' must be str"

[[edit]]
name = "size symbol the template lacks"
file = "sizes"
old = "w_mirror = 1.5"
new = "w_mirror = 1.5\nw_spare = 1.0"
says = "'w_spare' is not a .param"

[[edit]]
name = "port with a trailing newline"
file = "floorplan"
old = 'ports = ["vdd", "vss", "syn_in", "syn_out"]'
new = 'ports = ["vdd", "vss", "syn_in\n", "syn_out"]'
says = "is not a plain name"

[[edit]]
name = "tier out of range"
file = "floorplan"
old = "rows = 1"
new = "rows = 1\ntier = 3"
says = "tier must be 1 or 2, got 3"

[[edit]]
name = "tier as text"
file = "floorplan"
old = "rows = 1"
new = "rows = 1\ntier = \"2\""
says = "tier must be 1 or 2, got '2'"

[[edit]]
name = "regions with a tier"
file = "floorplan"
old = "track_pitch = 0.46\n\n[[group]]\nname = \"mirror\""
new = "track_pitch = 0.46\nregions = {}\n\n[[group]]\nname = \"mirror\"\ntier = 2"
says = "'mirror' is given tier 2, where a cell drawn in regions is packed in rows by the generator"

[[edit]]
name = "regions with an unknown key"
file = "floorplan"
old = "track_pitch = 0.46"
new = "track_pitch = 0.46\n[regions]\nheight = 20"
says = "regions: unknown key 'height'"

[[edit]]
name = "regions width negative"
file = "floorplan"
old = "track_pitch = 0.46"
new = "track_pitch = 0.46\n[regions]\nwidth = -5"
says = "regions: width = -5 um is outside 0 to 500 um"

[[edit]]
name = "regions width as text"
file = "floorplan"
old = "track_pitch = 0.46"
new = "track_pitch = 0.46\n[regions]\nwidth = \"20\""
says = "regions: width = '20' is not a number"

[[edit]]
name = "regions as a value"
file = "floorplan"
old = "track_pitch = 0.46"
new = "track_pitch = 0.46\nregions = 1"
says = "'regions' must be a table"

[[edit]]
name = "dummies as text"
file = "floorplan"
old = "rows = 1"
new = "rows = 1\ndummies = \"no\""
says = "group 1: dummies must be true or false, got 'no'"

[[edit]]
name = "matched pair without dummies"
file = "floorplan"
old = "rows = 1"
new = "rows = 1\ndummies = false"
says = "group 1: devices A and B are a matched pair, which keeps its end dummies"
