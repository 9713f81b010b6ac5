* behavioural stand-in for lif_neuron that rests with the membrane at the supply and the spike high
.subckt lif_neuron vdd vss syn_in vmem spike
rin vdd syn_in 1meg
bin vdd vmem i=1n
cmem vmem vss 1p
* the membrane rises to the supply and stays, with nothing to reset it
dtop vmem vdd dclamp
.model dclamp d(is=1e-15)
bspike spike vss v=v(vdd)*(1+tanh((v(vmem)-0.8)/0.002))/2
.ends lif_neuron
