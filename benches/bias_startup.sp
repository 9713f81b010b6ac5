* beta bias start-up: reference current 3 ms after a 10 us and after a 10 ms supply ramp from 0 V
xfast fast 0 fast_bias 0 leak_fast 0 beta_bias
xslow slow 0 slow_bias 0 leak_slow 0 beta_bias
* time points every 2 us over the fast ramp: with longer steps the resistor card's voltage term can settle
* the core on a solution far outside the rails, without an error
vfast fast 0 pwl(0 0 2u {vdd*0.2} 4u {vdd*0.4} 6u {vdd*0.6} 8u {vdd*0.8} 10u {vdd})
vslow slow 0 pwl(0 0 10m {vdd})
vfast_bias fast_bias 0 0
vslow_bias slow_bias 0 0

.control
set num_threads=1
tran 10u 13.01m 0 10u
meas tran fast find i(vfast_bias) at=3.01m
meas tran slow find i(vslow_bias) at=13m
meas tran fast_rs max v(xfast.rs)
meas tran slow_rs max v(xslow.rs)
let ratio = slow / fast
let fast_na = fast * 1e9
let slow_na = slow * 1e9
echo "ibias_fast_na = $&fast_na"
echo "ibias_slow_na = $&slow_na"
echo "ratio = $&ratio"
let rs_max = max(fast_rs, slow_rs) * 1000
echo "rs_max_mv = $&rs_max"
.endc
.end
