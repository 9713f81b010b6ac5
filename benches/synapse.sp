* mirror synapse: output current at 1 nA and 0.2 nA input, output held at 0.45 V
xdut vdd 0 syn_in syn_out mirror_synapse
vdd vdd 0 {vdd}
iin syn_in 0 1n
vout syn_out 0 0.45

.control
set num_threads=1
op
let iout = i(vout) * 1e9
echo "iout_1n_na = $&iout"
alter iin dc=0.2n
op
let iout = i(vout) * 1e9
echo "iout_200p_na = $&iout"
.endc
.end
