* beta bias on the schematic: reference, start-up injector and stack currents, read from the devices
xdut vdd 0 ibias threshold leak_gate timer beta_bias
vdd vdd 0 {vdd}
vcomparator ibias 0 0.6
vthreshold threshold 0 0.8
vtimer timer 0 0.9

.control
set num_threads=1
op
let reference = @m.xdut.xa1.msky130_fd_pr__nfet_01v8[id] * 2e9
let injector = (@m.xdut.xg1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xg2.msky130_fd_pr__nfet_01v8[id]) * 1e12
let stack = abs(@m.xdut.xf7.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xf8.msky130_fd_pr__pfet_01v8[id]) * 1e12
echo "iref_na = $&reference"
echo "injector_pa = $&injector"
echo "stack_pa = $&stack"
.endc
.end
