* lif neuron: membrane rms noise from 1 Hz to 10 kHz at rest with 50 pA of synaptic input
xdut vdd 0 syn_in vmem spike lif_neuron
vdd vdd 0 {vdd}
* the input source is the noise analysis's reference; ngspice gives a current source no noise
iin syn_in 0 dc 50p ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* the rest point, which the post script checks: the membrane under 0.2 V and the spike low
op
wrdata rest.txt v(vmem) v(spike)
noise v(vmem) iin dec 20 1 10k
setplot noise2
wrdata noise.txt onoise_total
.endc
.end
