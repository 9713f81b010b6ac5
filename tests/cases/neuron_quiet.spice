* behavioural stand-in for lif_neuron at rest: 1 pF and 1 GOhm on the membrane, whose noise is kT/C
* shaped by the RC pole at 159 Hz, and the spike port low
.subckt lif_neuron vdd vss syn_in vmem spike
rin vdd syn_in 1meg
cmem vmem vss 1p
rleak vmem vss 1g
rspike spike vss 1meg
.ends lif_neuron
