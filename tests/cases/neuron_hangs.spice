* behavioural stand-in for lif_neuron that hangs at its threshold: a reset that follows the comparator level
.subckt lif_neuron vdd vss syn_in vmem spike
rin vdd syn_in 1meg
bin vdd vmem i=1n
cmem vmem vss 1p
* the switch turns on gradually about 0.8 V and holds the membrane there
breset vmem vss i=2n*(1+tanh((v(vmem)-0.8)/0.005))/2
bspike spike vss v=v(vdd)*(1+tanh((v(vmem)-0.79)/0.002))/2
.ends lif_neuron
