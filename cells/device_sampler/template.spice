* device sampler template: two units of each transistor, sizes as symbols
.subckt device_sampler vdd vss n_g n_d p_g p_d nl_g nl_d pl_g pl_d
.param w_n=1 l_n=0.5 w_p=1 l_p=0.5 w_nl=1 l_nl=0.5 w_pl=1 l_pl=0.5
Xn1 n_d n_g vss vss sky130_fd_pr__nfet_01v8 w={w_n} l={l_n}
Xn2 n_d n_g vss vss sky130_fd_pr__nfet_01v8 w={w_n} l={l_n}
Xp1 p_d p_g vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
Xp2 p_d p_g vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
Xnl1 nl_d nl_g vss vss sky130_fd_pr__nfet_01v8_lvt w={w_nl} l={l_nl}
Xnl2 nl_d nl_g vss vss sky130_fd_pr__nfet_01v8_lvt w={w_nl} l={l_nl}
Xpl1 pl_d pl_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_pl} l={l_pl}
Xpl2 pl_d pl_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_pl} l={l_pl}
.ends device_sampler
