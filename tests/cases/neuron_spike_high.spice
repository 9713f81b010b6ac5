* behavioural stand-in for lif_neuron at rest with its membrane low but the spike port held high
.subckt lif_neuron vdd vss syn_in vmem spike
rin vdd syn_in 1meg
cmem vmem vss 1p
rleak vmem vss 1g
rspike vdd spike 1meg
.ends lif_neuron
