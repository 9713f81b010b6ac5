* spike comparator template: 5-transistor OTA, a pfet gain stage that tracks the load, and an inverter
.subckt spike_comparator vdd vss inp inn ibias out
.param w_in=2 l_in=1 w_load=2 l_load=2 w_gain=1 l_gain=1 w_tail=0.5 l_tail=1 w_inv_p=0.84 w_inv_n=0.42 l_inv=0.5
* input pair
XA1 mirror inp tail vss sky130_fd_pr__nfet_01v8 w={w_in} l={l_in}
XA2 mirror inp tail vss sky130_fd_pr__nfet_01v8 w={w_in} l={l_in}
XA3 mirror inp tail vss sky130_fd_pr__nfet_01v8 w={w_in} l={l_in}
XA4 mirror inp tail vss sky130_fd_pr__nfet_01v8 w={w_in} l={l_in}
XB1 stage1 inn tail vss sky130_fd_pr__nfet_01v8 w={w_in} l={l_in}
XB2 stage1 inn tail vss sky130_fd_pr__nfet_01v8 w={w_in} l={l_in}
XB3 stage1 inn tail vss sky130_fd_pr__nfet_01v8 w={w_in} l={l_in}
XB4 stage1 inn tail vss sky130_fd_pr__nfet_01v8 w={w_in} l={l_in}
* load mirror
XC1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w={w_load} l={l_load}
XC2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w={w_load} l={l_load}
XC3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w={w_load} l={l_load}
XC4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w={w_load} l={l_load}
XD1 stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w={w_load} l={l_load}
XD2 stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w={w_load} l={l_load}
XD3 stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w={w_load} l={l_load}
XD4 stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w={w_load} l={l_load}
* bias diode, second-stage sink and tail: the tail carries twice the bias, the sink once
XE1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={w_tail} l={l_tail}
XE2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={w_tail} l={l_tail}
XF1 stage2 ibias vss vss sky130_fd_pr__nfet_01v8 w={w_tail} l={l_tail}
XF2 stage2 ibias vss vss sky130_fd_pr__nfet_01v8 w={w_tail} l={l_tail}
XG1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w={w_tail} l={l_tail}
XG2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w={w_tail} l={l_tail}
XG3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w={w_tail} l={l_tail}
XG4 tail ibias vss vss sky130_fd_pr__nfet_01v8 w={w_tail} l={l_tail}
* gain stage: the load's W/L at half the tail current, so it trips where the load sits
XH1 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w={w_gain} l={l_gain}
XH2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w={w_gain} l={l_gain}
XH3 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w={w_gain} l={l_gain}
XH4 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w={w_gain} l={l_gain}
* output inverter
XI1 out stage2 vdd vdd sky130_fd_pr__pfet_01v8 w={w_inv_p} l={l_inv}
XI2 out stage2 vdd vdd sky130_fd_pr__pfet_01v8 w={w_inv_p} l={l_inv}
XJ1 out stage2 vss vss sky130_fd_pr__nfet_01v8 w={w_inv_n} l={l_inv}
XJ2 out stage2 vss vss sky130_fd_pr__nfet_01v8 w={w_inv_n} l={l_inv}
.ends spike_comparator
