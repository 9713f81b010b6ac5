* behavioural stand-in for lif_neuron whose leak rises along the ramp: the input mirrored 1:1 into 1 pF,
* a leak of 60 pA plus 100 pA a volt, a reset from 0.8 V to 0.05 V, a 0.8 V threshold node and 30 nA from vdd
.subckt lif_neuron vdd vss syn_in vmem spike
vsense vdd syn_in 0
fmirror vdd vmem vsense 1
bleak vmem vss i=(60p+100p*v(vmem))*(1-exp(-v(vmem)/0.025))
cmem vmem vss 1p
sreset vmem vss vmem vss sreset
sspike spike vdd vmem vss sspike
rspike spike vss 1g
rquiet vdd vss 60meg
vthreshold threshold vss 0.8
.model sreset sw(vt=0.425 vh=0.375 ron=1meg roff=1e15)
.model sspike sw(vt=0.425 vh=0.375 ron=1k roff=1e15)
.ends lif_neuron
