* beta bias: reference current, the leak through a neuron-sized leak device, and the cell's supply current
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
let reference = @m.xdut.xa1.msky130_fd_pr__nfet_01v8[id] * 2e9
let leak = -i(vmem) * 1e12
let supply = -i(vdd) * 1e9
let tail = i(vcomparator) * 1e9
let injector = @m.xdut.xg1.msky130_fd_pr__nfet_01v8[id] * 1e12
let stack = abs(@m.xdut.xf4.msky130_fd_pr__pfet_01v8[id]) * 1e12
echo "iref_na = $&reference"
echo "leak_pa = $&leak"
echo "ibias_na = $&tail"
echo "idd_na = $&supply"
echo "injector_pa = $&injector"
echo "stack_pa = $&stack"
.endc
.end
