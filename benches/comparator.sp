* spike comparator: trip point of inp swept over inn = 0.8 V +/- 50 mV, as offset in mV
xdut vdd 0 inp inn ibias out spike_comparator
vdd vdd 0 {vdd}
bhalf half 0 v=v(vdd)/2
vinn inn 0 0.8
vinp inp 0 0.8
.param ibias_set=2.5n
iibias vdd ibias {ibias_set}

.control
set num_threads=1
dc vinp 0.75 0.85 0.0001
meas dc vtrip when v(out)=v(half) rise=1
let vos = (vtrip - 0.8) * 1000
echo "vos_mv = $&vos"
.endc
.end
