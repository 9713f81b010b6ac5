* lif neuron: firing rate at 1 nA over the first three whole periods, from rest with the latch cleared; 6 ms holds
* four spikes of the slowest sample at ss (790 Hz, the fourth at 5.03 ms)
xdut vdd 0 syn_in vmem spike lif_neuron
vdd vdd 0 {vdd}
iin syn_in 0 1n
.ic v(vmem)=0
* Trapezoidal steps of 1 us left the membrane at 0.5 V after a reset, without an error. With gear,
* the default chgtol of 1e-14 C and trtol of 7 let a step flip the latch's femtofarad nodes as the
* comparator fell, and a 5 us maximum step then gave spikes 0.1 us to 1.4 us wide.
.option method=gear chgtol=1e-16 trtol=3

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vmem) v(spike) i(vdd)
tran 5u 6m 0 5u
wrdata firing.txt v(vmem) v(spike)
.endc
.end
