* test input: cells/mirror_synapse/template.spice with one Latin-1 byte in this comment (1.5 µm)
* mirror synapse template: a PMOS 1:1 mirror of two units a side, sizes as the sizer's symbols
.subckt mirror_synapse vdd vss syn_in syn_out
.param w_mirror=1.5 l_mirror=10
XA1 syn_in syn_in vdd vdd sky130_fd_pr__pfet_01v8 w={w_mirror} l={l_mirror}
XA2 syn_in syn_in vdd vdd sky130_fd_pr__pfet_01v8 w={w_mirror} l={l_mirror}
XB1 syn_out syn_in vdd vdd sky130_fd_pr__pfet_01v8 w={w_mirror} l={l_mirror}
XB2 syn_out syn_in vdd vdd sky130_fd_pr__pfet_01v8 w={w_mirror} l={l_mirror}
.ends mirror_synapse
