* resistor sampler template: four res_xhigh_po_0p35 segments in series
.subckt resistor_sampler vss a b
.param l_segment=10
XR1 a r_1 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR2 r_1 r_2 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR3 r_2 r_3 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR4 r_3 b vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
.ends resistor_sampler
