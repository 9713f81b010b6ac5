* lif neuron: firing rate at 1 nA over the first three whole periods, from rest with the latch cleared; 6 ms holds
* four spikes of the slowest sample at ss (790 Hz, the fourth at 5.03 ms)
xdut vdd 0 syn_in vmem spike lif_neuron
vdd vdd 0 {vdd}
iin syn_in 0 1n
.ic v(vmem)=0
* Trapezoidal steps of 1 us left the membrane at 0.5 V after a reset, without an error. With gear at
* the default chgtol of 1e-14 C and trtol of 7, a 5 us maximum step let the latch's femtofarad nodes
* flip as the comparator fell and gave spikes 0.6 us to 1.4 us wide; chgtol alone left one 0.08 us wide.
* On the extracted neuron a 5 us step still let one mismatch sample in 30 clear early (a 4.5 us spike and
* a rate 50% high), which 2 us and 0.5 us do not, so the neuron's transients step at 2 us.
.option method=gear chgtol=1e-16 trtol=3

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vmem) v(spike) i(vdd)
tran 2u 6m 0 2u
wrdata firing.txt v(vmem) v(spike)
.endc
.end
