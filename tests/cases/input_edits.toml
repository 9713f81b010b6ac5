# test input: one-line edits of cells/mirror_synapse (template.spice, sizes.toml or floorplan.toml, as
# "file" says). Every [[edit]] must be refused by both views with a line that names the file in
# "blames" (the edited file unless given) and contains "says". Every [[accept]] must pass both views.

# template against sizes.toml

[[edit]]
name = "instance size that sizes.toml lacks"
file = "template"
old = "XB1 syn_out syn_in vdd vdd sky130_fd_pr__pfet_01v8 w={w_mirror}"
new = ".param w_b=3\nXB1 syn_out syn_in vdd vdd sky130_fd_pr__pfet_01v8 w={w_b}"
says = "line 7 uses 'w_b', which sizes.toml does not give"

[[edit]]
name = "symbol inside an expression"
file = "template"
old = "XB2 syn_out syn_in vdd vdd sky130_fd_pr__pfet_01v8 w={w_mirror} l={l_mirror}"
new = "XB2 syn_out syn_in vdd vdd sky130_fd_pr__pfet_01v8 w={w_mirror} l={2*l_half}"
says = "line 7 uses 'l_half', which sizes.toml does not give"

[[edit]]
name = "symbol given twice in one line"
file = "template"
old = ".param w_mirror=1.5 l_mirror=10"
new = ".param w_mirror=1.5 l_mirror=10 w_mirror=1.5"
says = ".param 'w_mirror' is given twice, as w_mirror=1.5 on line 3 and w_mirror=1.5 on line 3"

[[edit]]
name = "symbol given twice, larger first"
file = "template"
old = ".param w_mirror=1.5 l_mirror=10"
new = ".param w_mirror=3 l_mirror=10\n.param w_mirror=1.5"
says = ".param 'w_mirror' is given twice, as w_mirror=3 on line 3 and w_mirror=1.5 on line 4"

[[edit]]
name = "symbol given twice, smaller first"
file = "template"
old = ".param w_mirror=1.5 l_mirror=10"
new = ".param w_mirror=1.5 l_mirror=10\n.param w_mirror=3"
says = ".param 'w_mirror' is given twice, as w_mirror=1.5 on line 3 and w_mirror=3 on line 4"

[[edit]]
name = "symbol given twice in another case"
file = "template"
old = ".param w_mirror=1.5 l_mirror=10"
new = ".param w_mirror=1.5 l_mirror=10\n.PARAM W_Mirror=1.5"
says = ".param 'W_Mirror' is given twice, as w_mirror=1.5 on line 3 and W_Mirror=1.5 on line 4"

[[edit]]
name = "symbol given twice on a continuation line"
file = "template"
old = ".param w_mirror=1.5 l_mirror=10"
new = ".param w_mirror=1.5 l_mirror=10\n+ w_mirror=3"
says = ".param 'w_mirror' is given twice, as w_mirror=1.5 on line 3 and w_mirror=3 on line 3"

[[edit]]
name = ".param that is not name=value pairs"
file = "template"
old = ".param w_mirror=1.5 l_mirror=10"
new = ".param w_mirror=1.5 l_mirror 10"
says = "line 3: cannot read '.param w_mirror=1.5 l_mirror 10' as name=value pairs"

[[edit]]
name = "continuation of no line"
file = "template"
old = "* mirror synapse template"
new = "+ w_mirror=3\n* mirror synapse template"
says = "line 1 continues no line"

[[edit]]
name = "brace without its pair"
file = "template"
old = "XA1 syn_in syn_in vdd vdd sky130_fd_pr__pfet_01v8 w={w_mirror} l={l_mirror}"
new = "XA1 syn_in syn_in vdd vdd sky130_fd_pr__pfet_01v8 w={w_mirror l={l_mirror}"
says = "line 4 has a brace without its pair"

[[edit]]
name = "size given twice in another case"
file = "sizes"
old = "w_mirror = 1.5"
new = "w_mirror = 1.5\nW_MIRROR = 3"
says = "'w_mirror' and 'W_MIRROR' are one symbol to SPICE"

[[edit]]
name = "size too large to draw"
file = "sizes"
old = "w_mirror = 1.5"
new = "w_mirror = 1e308"
blames = "floorplan"
says = "group 1: 'width' = w_mirror = 1e+308 um is out of range"

# track pitch

[[edit]]
name = "track pitch one step above the limit"
file = "floorplan"
old = "track_pitch = 0.46"
new = "track_pitch = 2.005"
says = "track_pitch = 2.005 um is above 2.0 um"

[[edit]]
name = "track pitch of 1e9 um"
file = "floorplan"
old = "track_pitch = 0.46"
new = "track_pitch = 1e9"
says = "track_pitch = 1000000000.0 um is above 2.0 um"

[[edit]]
name = "track pitch infinite"
file = "floorplan"
old = "track_pitch = 0.46"
new = "track_pitch = inf"
says = "track_pitch = inf is not a number"

# placement refusals, named by the group's place

[[edit]]
name = "odd unit count"
file = "floorplan"
old = 'devices.A = { gate = "syn_in", drain = "syn_in", count = 2 }'
new = 'devices.A = { gate = "syn_in", drain = "syn_in", count = 3 }'
says = "group 1: device A has an odd unit count (3); ABBA needs an even count"

[[edit]]
name = "units that do not fill two rows"
file = "floorplan"
old = "rows = 1"
new = "rows = 2"
says = "group 1: unit counts {'A': 2, 'B': 2} do not fill 2 rows of ABBA"

[[edit]]
name = "unequal unit counts"
file = "floorplan"
old = 'devices.B = { gate = "syn_in", drain = "syn_out", count = 2 }'
new = 'devices.B = { gate = "syn_in", drain = "syn_out", count = 4 }'
says = "group 1: devices A and B need equal unit counts, got 2 and 4"

[[edit]]
name = "three rows"
file = "floorplan"
old = "rows = 1"
new = "rows = 3"
says = "group 1: rows must be 1 or 2, got 3"

[[edit]]
name = "resistor that is not a list"
file = "floorplan"
old = "track_pitch = 0.46"
new = "track_pitch = 0.46\nresistor = 3"
says = "'resistor' must be list, got 3"

# edits that change nothing drawn or simulated

[[accept]]
name = "continued .param"
file = "template"
old = ".param w_mirror=1.5 l_mirror=10"
new = ".param w_mirror=1.5\n  + l_mirror=10"

[[accept]]
name = "symbols in other cases"
file = "template"
old = "XA1 syn_in syn_in vdd vdd sky130_fd_pr__pfet_01v8 w={w_mirror} l={l_mirror}"
new = "XA1 syn_in syn_in vdd vdd sky130_fd_pr__pfet_01v8 w={W_MIRROR} l={L_Mirror}"

[[accept]]
name = "size inside an expression"
file = "template"
old = "XB2 syn_out syn_in vdd vdd sky130_fd_pr__pfet_01v8 w={w_mirror} l={l_mirror}"
new = "XB2 syn_out syn_in vdd vdd sky130_fd_pr__pfet_01v8 w={w_mirror} l={max(l_mirror, 1e-6)}"

[[accept]]
name = ".param that no instance uses"
file = "template"
old = ".param w_mirror=1.5 l_mirror=10"
new = ".param w_mirror=1.5 l_mirror=10 m_spare=2"
