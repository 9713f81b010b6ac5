* lif neuron: average supply current over one whole period at 100 Hz, the synaptic input included
xdut vdd 0 syn_in vmem spike lif_neuron
vdd vdd 0 {vdd}
.param iin_set=0 rhold=1 vstart=0 vheld=0.4
iin syn_in 0 {iin_set}
* the membrane is held through rhold for the operating points, at half the threshold where the
* ramp is halfway, and let go (1e15 ohm, under 1 fA) for the transients
rhold vmem hold {rhold}
vhold hold 0 {vheld}
.ic v(vmem)={vstart}
* integration options and step as in firing.sp, where the latch's step hazard is described
.option method=gear chgtol=1e-16 trtol=3

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* values that pass from one analysis to the next are shell variables, since each analysis makes
* a new plot
set period = 10m
* the threshold, and then the leak from the membrane held at half the threshold with no input
alterparam iin_set=0
reset
op
echo "threshold_v = $&v(xdut.threshold)"
set threshold = "$&v(xdut.threshold)"
let level = 0.9 * v(vdd)
set level = "$&level"
let start = 0.8 * v(xdut.threshold)
set start = "$&start"
let held = 0.5 * v(xdut.threshold)
set held = "$&held"
alterparam vheld=$held
reset
op
let leak = -i(vhold)
set leak = "$&leak"
let leak_pa = leak * 1e12
echo "leak_pa = $&leak_pa"
* two calibrations, each the net current into the held membrane and then two spikes from a membrane
* started at 0.8 of the threshold; the ramp from a spike's end to the next spike is Q / net + delay
* The net current is the harmonic mean of five points along the ramp, since the ramp's time is the
* charge times the mean of 1/net. The leak stack is not saturated at the ramp's foot, and one point
* at half the threshold put the rate at 104.8 Hz at ff.
set ihigh = 1n
alterparam iin_set=$ihigh
alterparam rhold=1
set inverse = 0
foreach fraction 0.1 0.3 0.5 0.7 0.9
  let held = $fraction * $threshold
  set held = "$&held"
  alterparam vheld=$held
  reset
  op
  let inverse = $inverse + 0.2 / i(vhold)
  set inverse = "$&inverse"
end
let net = 1 / $inverse
set net_high = "$&net"
alterparam rhold=1e15
alterparam vstart=$start
reset
save v(vmem) v(spike)
tran 2u 2.5m 0 2u
meas tran high_rise1 when v(spike)=$level rise=1
meas tran high_fall1 when v(spike)=$level fall=1 td=$&high_rise1
meas tran high_rise2 when v(spike)=$level rise=2
let width = high_fall1 - high_rise1
set width = "$&width"
let ramp = high_rise2 - high_fall1
set ramp_high = "$&ramp"
set ilow = 0.5n
alterparam iin_set=$ilow
alterparam rhold=1
set inverse = 0
foreach fraction 0.1 0.3 0.5 0.7 0.9
  let held = $fraction * $threshold
  set held = "$&held"
  alterparam vheld=$held
  reset
  op
  let inverse = $inverse + 0.2 / i(vhold)
  set inverse = "$&inverse"
end
let net = 1 / $inverse
set net_low = "$&net"
alterparam rhold=1e15
reset
save v(vmem) v(spike)
tran 2u 5m 0 2u
meas tran low_rise1 when v(spike)=$level rise=1
meas tran low_fall1 when v(spike)=$level fall=1 td=$&low_rise1
meas tran low_rise2 when v(spike)=$level rise=2
let ramp = low_rise2 - low_fall1
set ramp_low = "$&ramp"
set lead_low = "$&low_rise1"
* the charge to the trip and the comparator's delay from the two calibrations, and the net current
* that makes the ramp fill the period less the spike's width
let charge = ($ramp_high - $ramp_low) / (1 / $net_high - 1 / $net_low)
let delay = $ramp_low - charge / $net_low
let net_target = charge / ($period - $width - delay)
let gain = ($net_low + $leak) / $ilow
let iin_100 = (net_target + $leak) / gain
let lead = $lead_low * $net_low / net_target
let charge_fc = charge * 1e15
let delay_us = delay * 1e6
echo "charge_fc = $&charge_fc"
echo "delay_us = $&delay_us"
set net_target = "$&net_target"
set gain = "$&gain"
set iin_100 = "$&iin_100"
set lead = "$&lead"
* one correction from the same five points at that input, for the mirror's and the leak's curvature
alterparam iin_set=$iin_100
alterparam rhold=1
set inverse = 0
foreach fraction 0.1 0.3 0.5 0.7 0.9
  let held = $fraction * $threshold
  set held = "$&held"
  alterparam vheld=$held
  reset
  op
  let inverse = $inverse + 0.2 / i(vhold)
  set inverse = "$&inverse"
end
let net = 1 / $inverse
set net_100 = "$&net"
let iin_100 = $iin_100 + ($net_target - $net_100) / $gain
set iin_100 = "$&iin_100"
let iin_pa = iin_100 * 1e12
echo "iin_100_pa = $&iin_pa"
* the whole period: from the first spike after the start to the second
let stop = $lead + 1.2 * $period
set stop = "$&stop"
alterparam iin_set=$iin_100
alterparam rhold=1e15
reset
save v(vmem) v(spike) i(vdd)
tran 2u $stop 0 2u
wrdata power.txt v(vmem) v(spike) i(vdd)
.endc
.end
