* test input: two pfet pairs, sizes as symbols
.subckt twin_pfet vdd vss p_g p_d q_g q_d
.param w_unit=1 l_unit=0.5
Xp1 p_d p_g vdd vdd sky130_fd_pr__pfet_01v8 w={w_unit} l={l_unit}
Xp2 p_d p_g vdd vdd sky130_fd_pr__pfet_01v8 w={w_unit} l={l_unit}
Xq1 q_d q_g vdd vdd sky130_fd_pr__pfet_01v8 w={w_unit} l={l_unit}
Xq2 q_d q_g vdd vdd sky130_fd_pr__pfet_01v8 w={w_unit} l={l_unit}
.ends twin_pfet
