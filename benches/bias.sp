* beta bias: comparator bias, leak through a neuron-sized leak device, and the cell's own supply current
xdut vdd 0 ibias threshold leak_gate timer beta_bias
xleak vmem leak_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=10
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
