* test input: the mirror's netlist with device letters A and a, as the generator wrote it before names
* differing only in case were refused; ngspice reads XMIRROR_A1 and Xmirror_a1 as one instance
.subckt mirror_synapse vdd vss syn_in syn_out
Xmirror_D1 syn_in vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=10
Xmirror_A1 syn_in syn_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=10
Xmirror_a1 syn_out syn_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=10
+
Xmirror_a2 syn_out syn_in vdd vdd sky130_fd_pr__pfet_01v8
+ w=1.5 l=10
Xmirror_A2 syn_in syn_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=10
Xmirror_D2 syn_in vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=10
.ends mirror_synapse
