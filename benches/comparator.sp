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

* coarse pass, 2 mV steps
dc vinp 0.75 0.85 0.002
meas dc vcoarse when v(out)=v(half) rise=1
* ngspice 45's meas counts a rise in a sweep's first step but interpolates it over the second,
* so a trip point in the first coarse step is taken as the middle of that step instead.
if v(out)[0] < v(half)[0]
  if v(out)[1] >= v(half)[1]
    let vcoarse = 0.751
  end
end

* fine pass, 0.1 mV steps within 3 mV of the coarse trip point
* The window sits on the grid of a full 0.1 mV sweep from 0.75 V and is clipped to its ends,
* so the fine pass solves the same points as the full sweep and never reaches past +/- 50 mV.
let centre = 0.75 + nint((vcoarse - 0.75) / 0.0001) * 0.0001
let low = centre - 0.003
let high = centre + 0.003
if low < 0.75
  let low = 0.75
end
if high > 0.85
  let high = 0.85
end
dc vinp $&low $&high 0.0001
meas dc vtrip when v(out)=v(half) rise=1

let vos = (vtrip - 0.8) * 1000
echo "vos_mv = $&vos"
.endc
.end
