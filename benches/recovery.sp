* lif neuron: spikes within 5 ms at 1 nA, starting with the membrane at the supply
xdut vdd 0 syn_in vmem spike lif_neuron
vdd vdd 0 {vdd}
iin syn_in 0 1n
.ic v(vmem)={vdd}
* integration options and step as in firing.sp, where the latch's step hazard is described
.option method=gear chgtol=1e-16 trtol=3

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vmem) v(spike) i(vdd)
tran 2u 5m 0 2u
wrdata recovery.txt v(vmem) v(spike)
.endc
.end
