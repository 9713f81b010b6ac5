* lif neuron: threshold, leak and net charging current with the membrane held at 0.4 V, for the period by hand
xdut vdd 0 syn_in vmem spike lif_neuron
vdd vdd 0 {vdd}
iin syn_in 0 1n
vhold vmem 0 0.4

.control
set num_threads=1
op
let threshold = v(xdut.threshold)
let inet = i(vhold) * 1e9
echo "threshold_v = $&threshold"
echo "inet_na = $&inet"
alter iin dc=0
op
let leak = -i(vhold) * 1e12
echo "leak_pa = $&leak"
.endc
.end
