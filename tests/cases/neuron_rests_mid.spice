* behavioural stand-in for lif_neuron whose membrane rests at 0.5 V, held there by a divider
.subckt lif_neuron vdd vss syn_in vmem spike
rin vdd syn_in 1meg
cmem vmem vss 1p
rtop vdd vmem 2.6g
rbottom vmem vss 1g
rspike spike vss 1meg
.ends lif_neuron
