* spike comparator stages on the schematic: first-stage gain at balance, and where the gain stage trips
xdut vdd 0 inp inn ibias out spike_comparator
vdd vdd 0 {vdd}
bhalf half 0 v=v(vdd)/2
vinn inn 0 0.8
vinp inp 0 0.8
iibias vdd ibias 2.5n

.control
set num_threads=1
dc vinp 0.79 0.81 0.00001
meas dc vtrip when v(out)=v(half) rise=1
meas dc vbalance when v(xdut.stage1)=v(xdut.mirror) rise=1
meas dc stage1_trip find v(xdut.stage1) when v(out)=v(half) rise=1
meas dc mirror_trip find v(xdut.mirror) when v(out)=v(half) rise=1
meas dc out_low find v(out) at=0.795
meas dc out_high find v(out) at=0.805
let slope = deriv(v(xdut.stage1))
meas dc gain find slope when v(xdut.stage1)=v(xdut.mirror) rise=1
let trip = (stage1_trip - mirror_trip) * 1000
let vos = (vtrip - 0.8) * 1000
echo "gain_swept = $&gain"
echo "trip_mv = $&trip"
echo "vos_mv = $&vos"
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
alter vinp dc=$&vbalance
op
let gm = 4 * @m.xdut.xinput_a1.msky130_fd_pr__nfet_01v8[gm]
let gds = 4 * (@m.xdut.xinput_b1.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xload_b1.msky130_fd_pr__pfet_01v8[gds])
let gain = gm / gds
let current = @m.xdut.xinput_a1.msky130_fd_pr__nfet_01v8[id] * 4e9
echo "gain_op = $&gain"
let transconductance = gm * 1e9
echo "gm_in_ns = $&transconductance"
echo "branch_na = $&current"
.endc
.end
