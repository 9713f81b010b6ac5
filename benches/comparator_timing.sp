* spike comparator: delay for a 1 mV/us ramp from 0 V through inn = 0.8 V, and the cell's own supply current
xdut vdd 0 inp inn ibias out spike_comparator
vdd vdd 0 {vdd}
bhalf half 0 v=v(vdd)/2
vbias bias 0 {vdd}
.param ibias_set=2.5n
iibias bias ibias {ibias_set}
vinn inn 0 0.8
vinp inp 0 pwl(0 0 900u 0.9)

.control
set num_threads=1
tran 100n 900u 0 100n
meas tran tcross when v(inp)=0.8 rise=1
meas tran tout when v(out)=v(half) rise=1
let delay = (tout - tcross) * 1e6
echo "delay_us = $&delay"
alter vinp dc=0.75
op
let idd = -i(vdd) * 1e9
echo "idd_low_na = $&idd"
alter vinp dc=0.85
op
let idd = -i(vdd) * 1e9
echo "idd_high_na = $&idd"
.endc
.end
