* test input: a behavioural comparator with its trip point at inn + offset, for the bench's reading
.subckt spike_comparator vdd vss inp inn ibias out
.param offset=0 sense=1
rbias ibias vss 1meg
bout out vss v=v(vdd) * 0.5 * (1 + sense * tanh((v(inp) - v(inn) - offset) / 0.2m))
.ends spike_comparator
