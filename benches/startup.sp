* lif neuron: rate at 1 nA after a 10 ms supply ramp and after a power cycle, each over the rate after a 10 us ramp
xfast fast 0 fast_in fast_vmem fast_spike lif_neuron
xslow slow 0 slow_in slow_vmem slow_spike lif_neuron
xcycle cycle 0 cycle_in cycle_vmem cycle_spike lif_neuron
vfast fast 0 pwl(0 0 10u {vdd})
vslow slow 0 pwl(0 0 10m {vdd})
* up for 1 ms, at 0 V for 1 ms, then the 10 ms ramp again
vcycle cycle 0 pwl(0 0 10u {vdd} 1m {vdd} 1.01m 0 2.01m 0 12.01m {vdd})
ifast fast_in 0 1n
islow slow_in 0 1n
icycle cycle_in 0 1n
.ic v(fast_vmem)=0 v(slow_vmem)=0 v(cycle_vmem)=0
* integration options and step as in firing.sp, where the latch's step hazard is described; at 5 us the
* bias also jumped out of its operating point at a spike during the power cycle's ramp at ss on the
* extracted neuron (pbias to -0.8 V), which 2 us, 1 us and 0.5 us do not show
.option method=gear chgtol=1e-16 trtol=3

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(fast_vmem) v(fast_spike) v(fast) v(slow_vmem) v(slow_spike) v(slow) v(cycle_vmem) v(cycle_spike) v(cycle) i(vfast) i(vslow) i(vcycle)
tran 2u 17m 0 2u
wrdata fast.txt v(fast_vmem) v(fast_spike) v(fast)
wrdata slow.txt v(slow_vmem) v(slow_spike) v(slow)
wrdata cycle.txt v(cycle_vmem) v(cycle_spike) v(cycle)
.endc
.end
