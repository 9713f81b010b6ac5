* behavioural stand-in for lif_neuron that fires: 1 nA into 1 pF, reset from 0.8 V to 0.05 V by a switch with hysteresis
.subckt lif_neuron vdd vss syn_in vmem spike
rin vdd syn_in 1meg
bin vdd vmem i=1n
cmem vmem vss 1p
sreset vmem vss vmem vss sreset
sspike spike vdd vmem vss sspike
rspike spike vss 1g
.model sreset sw(vt=0.425 vh=0.375 ron=1meg roff=1e15)
.model sspike sw(vt=0.425 vh=0.375 ron=1k roff=1e15)
.ends lif_neuron
