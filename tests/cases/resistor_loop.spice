* test input: the resistor sampler's netlist as the generator wrote it for ends = ["a", "r_2"], before inner
* names were kept apart from floorplan nets; segments 3 and 4 form a loop on r_2
.subckt resistor_sampler vss a b
Xr_R1 a r_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
Xr_R2 r_1 r_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
Xr_R3 r_2 r_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
Xr_R4 r_3 r_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends resistor_sampler
