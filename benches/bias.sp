* beta bias: comparator bias, leak through the neuron's leak stack, and the cell's own supply current
xdut vdd 0 ibias threshold leak_gate timer beta_bias
* the neuron's leak stack: four units of the diode's device in series, drain at the membrane's 0.2 V
xleak1 vmem leak_gate xleak_1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=10
xleak2 xleak_1 leak_gate xleak_2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=10
xleak3 xleak_2 leak_gate xleak_3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=10
xleak4 xleak_3 leak_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=10
vdd vdd 0 {vdd}
vcomparator ibias 0 0.6
vthreshold threshold 0 0.8
vtimer timer 0 0.9
vmem vmem 0 0.2

.control
set num_threads=1
op
let leak = -i(vmem) * 1e12
let supply = -i(vdd) * 1e9
let tail = i(vcomparator) * 1e9
echo "ibias_na = $&tail"
echo "leak_pa = $&leak"
echo "idd_na = $&supply"
.endc
.end
