* lif_neuron template: mirror synapse, spike comparator and bias as signed off, with the membrane, leak, threshold, latch, timer and reset
.subckt lif_neuron vdd vss syn_in vmem spike
.param c_mem=22 w_leak_n=0.42 l_leak_n=10 w_th=3 l_th=1 w_reset=0.42 l_reset=0.5
+ w_logic_n=0.42 w_logic_p=0.42 l_logic=0.5 w_discharge=0.42 l_discharge=0.5
+ w_timer_n=0.42 w_timer_p=0.42 l_timer=4 c_timer=6
* the three signed-off cells
xsyn vdd vss syn_in vmem mirror_synapse
xcmp vdd vss vmem threshold ibias out spike_comparator
xbias vdd vss ibias threshold leak_gate timer beta_bias
* membrane: cap_mim_m3_1 with vmem on the top plate, the bottom plate on vss
XCM vmem vss sky130_fd_pr__cap_mim_m3_1 w={c_mem} l={c_mem}
* leak: a stack of four units in weak inversion from vmem to vss, gates on the bias's leak diode
XL1 vmem leak_gate leak_1 vss sky130_fd_pr__nfet_01v8 w={w_leak_n} l={l_leak_n}
XL2 leak_1 leak_gate leak_2 vss sky130_fd_pr__nfet_01v8 w={w_leak_n} l={l_leak_n}
XL3 leak_2 leak_gate leak_3 vss sky130_fd_pr__nfet_01v8 w={w_leak_n} l={l_leak_n}
XL4 leak_3 leak_gate vss vss sky130_fd_pr__nfet_01v8 w={w_leak_n} l={l_leak_n}
* threshold: two diode-connected nfets in series at the bias's threshold output
XT1 threshold threshold th_mid vss sky130_fd_pr__nfet_01v8 w={w_th} l={l_th}
XT2 th_mid th_mid vss vss sky130_fd_pr__nfet_01v8 w={w_th} l={l_th}
* reset switch, held on by the latch
XR vmem q vss vss sky130_fd_pr__nfet_01v8 w={w_reset} l={l_reset}
* set-dominant latch: qb = not((q and tmb) or out), q = not(qb)
* the pfet on out sits at vdd, so that the node between the stacks charges qb only when the latch clears
XAP1 qb q aoi_p vdd sky130_fd_pr__pfet_01v8 w={w_logic_p} l={l_logic}
XAP2 qb tmb aoi_p vdd sky130_fd_pr__pfet_01v8 w={w_logic_p} l={l_logic}
XAP3 aoi_p out vdd vdd sky130_fd_pr__pfet_01v8 w={w_logic_p} l={l_logic}
XAN1 qb q aoi_n vss sky130_fd_pr__nfet_01v8 w={w_logic_n} l={l_logic}
XAN2 aoi_n tmb vss vss sky130_fd_pr__nfet_01v8 w={w_logic_n} l={l_logic}
XAN3 qb out vss vss sky130_fd_pr__nfet_01v8 w={w_logic_n} l={l_logic}
XQP q qb vdd vdd sky130_fd_pr__pfet_01v8 w={w_logic_p} l={l_logic}
XQN q qb vss vss sky130_fd_pr__nfet_01v8 w={w_logic_n} l={l_logic}
* spike port: a second inverter on qb, so that the port's load stays off the latch
XSP spike qb vdd vdd sky130_fd_pr__pfet_01v8 w={w_logic_p} l={l_logic}
XSN spike qb vss vss sky130_fd_pr__nfet_01v8 w={w_logic_n} l={l_logic}
* timer: discharged while out is high, charged by the bias's timer output while out is low
XCT timer vss sky130_fd_pr__cap_mim_m3_1 w={c_timer} l={c_timer}
XD timer out vss vss sky130_fd_pr__nfet_01v8 w={w_discharge} l={l_discharge}
* long-channel timer inverter: tmb falls once the timer has run out
XTP tmb timer vdd vdd sky130_fd_pr__pfet_01v8 w={w_timer_p} l={l_timer}
XTN tmb timer vss vss sky130_fd_pr__nfet_01v8 w={w_timer_n} l={l_timer}
.ends lif_neuron
