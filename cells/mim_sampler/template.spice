* MIM sampler template: one cap_mim_m3_1 over the first four of eight res_xhigh_po_0p35 segments in series
.subckt mim_sampler vss a b top bottom
.param l_segment=10 w_cap=20 l_cap=20
XR1 a r_1 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR2 r_1 r_2 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR3 r_2 r_3 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR4 r_3 r_4 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR5 r_4 r_5 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR6 r_5 r_6 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR7 r_6 r_7 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR8 r_7 b vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w={w_cap} l={l_cap}
.ends mim_sampler
