* beta-multiplier bias: K = 4 on res_xhigh_po_0p35, four diode pfets for start-up, 2.5 nA outputs and the leak gate
.subckt beta_bias vdd vss ibias threshold leak_gate timer
.param w_n=1 w_leak=0.42 l_leak=10 l_n=2 w_p=0.5 l_p=2 l_segment=15.99 w_start=0.42 l_start=1
* nfet pair, M2 four times M1 with the resistor in its source
XA1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w={w_n} l={l_n}
XA2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w={w_n} l={l_n}
XB1 pbias nbias rs vss sky130_fd_pr__nfet_01v8 w={w_n} l={l_n}
XB2 pbias nbias rs vss sky130_fd_pr__nfet_01v8 w={w_n} l={l_n}
XB3 pbias nbias rs vss sky130_fd_pr__nfet_01v8 w={w_n} l={l_n}
XB4 pbias nbias rs vss sky130_fd_pr__nfet_01v8 w={w_n} l={l_n}
XB5 pbias nbias rs vss sky130_fd_pr__nfet_01v8 w={w_n} l={l_n}
XB6 pbias nbias rs vss sky130_fd_pr__nfet_01v8 w={w_n} l={l_n}
XB7 pbias nbias rs vss sky130_fd_pr__nfet_01v8 w={w_n} l={l_n}
XB8 pbias nbias rs vss sky130_fd_pr__nfet_01v8 w={w_n} l={l_n}
* pfet mirror, eight units a side
XC1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XC2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XC3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XC4 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XC5 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XC6 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XC7 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XC8 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XD1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XD2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XD3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XD4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XD5 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XD6 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XD7 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XD8 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
* outputs, two units each, a quarter of the reference
XE1 ibias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XE2 ibias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XE3 threshold pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XE4 threshold pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XE5 leak_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XE6 leak_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XE7 timer pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
XE8 timer pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_p} l={l_p}
* leak gate: six units of the neuron's leak device as a diode, for a stack of four in the neuron
XJ1 leak_gate leak_gate vss vss sky130_fd_pr__nfet_01v8 w={w_leak} l={l_leak}
XJ2 leak_gate leak_gate vss vss sky130_fd_pr__nfet_01v8 w={w_leak} l={l_leak}
XJ3 leak_gate leak_gate vss vss sky130_fd_pr__nfet_01v8 w={w_leak} l={l_leak}
XJ4 leak_gate leak_gate vss vss sky130_fd_pr__nfet_01v8 w={w_leak} l={l_leak}
XJ5 leak_gate leak_gate vss vss sky130_fd_pr__nfet_01v8 w={w_leak} l={l_leak}
XJ6 leak_gate leak_gate vss vss sky130_fd_pr__nfet_01v8 w={w_leak} l={l_leak}
* resistor, 39 segments in series
XR1 rs r_1 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR2 r_1 r_2 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR3 r_2 r_3 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR4 r_3 r_4 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR5 r_4 r_5 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR6 r_5 r_6 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR7 r_6 r_7 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR8 r_7 r_8 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR9 r_8 r_9 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR10 r_9 r_10 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR11 r_10 r_11 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR12 r_11 r_12 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR13 r_12 r_13 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR14 r_13 r_14 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR15 r_14 r_15 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR16 r_15 r_16 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR17 r_16 r_17 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR18 r_17 r_18 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR19 r_18 r_19 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR20 r_19 r_20 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR21 r_20 r_21 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR22 r_21 r_22 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR23 r_22 r_23 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR24 r_23 r_24 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR25 r_24 r_25 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR26 r_25 r_26 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR27 r_26 r_27 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR28 r_27 r_28 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR29 r_28 r_29 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR30 r_29 r_30 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR31 r_30 r_31 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR32 r_31 r_32 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR33 r_32 r_33 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR34 r_33 r_34 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR35 r_34 r_35 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR36 r_35 r_36 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR37 r_36 r_37 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR38 r_37 r_38 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
XR39 r_38 vss vss sky130_fd_pr__res_xhigh_po_0p35 l={l_segment}
* start-up: four diode pfets pull start up, the injector draws from pbias, a mirrored nfet pulls start down
XF1 s1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w={w_start} l={l_start}
XF2 s1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w={w_start} l={l_start}
XF3 s2 s2 s1 vdd sky130_fd_pr__pfet_01v8 w={w_start} l={l_start}
XF4 s2 s2 s1 vdd sky130_fd_pr__pfet_01v8 w={w_start} l={l_start}
XF5 s3 s3 s2 vdd sky130_fd_pr__pfet_01v8 w={w_start} l={l_start}
XF6 s3 s3 s2 vdd sky130_fd_pr__pfet_01v8 w={w_start} l={l_start}
XF7 start start s3 vdd sky130_fd_pr__pfet_01v8 w={w_start} l={l_start}
XF8 start start s3 vdd sky130_fd_pr__pfet_01v8 w={w_start} l={l_start}
XG1 pbias start vss vss sky130_fd_pr__nfet_01v8 w={w_start} l={l_start}
XG2 pbias start vss vss sky130_fd_pr__nfet_01v8 w={w_start} l={l_start}
XH1 start nbias vss vss sky130_fd_pr__nfet_01v8 w={w_n} l={l_n}
XH2 start nbias vss vss sky130_fd_pr__nfet_01v8 w={w_n} l={l_n}
.ends beta_bias
