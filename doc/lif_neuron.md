# Leaky integrate-and-fire neuron

The neuron (cell lif_neuron) integrates the synapse's output current on a 1 pF MIM capacitor, compares the membrane with a threshold near 0.8 V, and on a spike holds the membrane at ground for a refractory time of about 20 us. It is built on the three signed-off cells as they stand: mirror_synapse copies the input into the membrane, spike_comparator compares, and beta_bias gives the comparator's bias, the threshold current, the timer current and the leak gate. The neuron adds its own leak, threshold stack, set-dominant latch, reset switch, timer and spike output. Only the schematic exists so far. The cell has no floorplan, so `ellnoisesizer netlist lif_neuron` writes netlists/lif_neuron.spice from cells/lif_neuron/template.spice with the sizes of sizes.toml put in, and signoff takes the three subcircuits from their own netlists. Until the neuron is drawn, its rows are judged on this schematic.

| port | direction | function |
| --- | --- | --- |
| vdd | supply | 1.71 V to 1.89 V |
| vss | supply | ground |
| syn_in | input | the synapse's diode; the input current is drawn out of it (1 nA in the benches) |
| vmem | output | the membrane, on the MIM's top plate; for probing only |
| spike | output | rail to rail, high while the latch holds the reset on |

| instance | device | W, L (um) | nets (drain, gate, source) | function |
| --- | --- | --- | --- | --- |
| XCM | cap_mim_m3_1 | 22, 22 | vmem (top plate), vss | membrane, 981 fF at tt |
| XL | nfet_01v8 | 0.42, 10 | vmem, leak_gate, vss | leak |
| XT1, XT2 | nfet_01v8 | 3, 1 | threshold, threshold, th_mid; th_mid, th_mid, vss | threshold stack |
| XR | nfet_01v8 | 0.42, 0.5 | vmem, q, vss | reset switch |
| XAP1 to XAP3, XAN1 to XAN3 | pfet_01v8, nfet_01v8 | 0.42, 0.5 | qb | AOI21 of the latch |
| XQP, XQN | pfet_01v8, nfet_01v8 | 0.42, 0.5 | q, qb | latch inverter |
| XSP, XSN | pfet_01v8, nfet_01v8 | 0.42, 0.5 | spike, qb | spike output |
| XCT | cap_mim_m3_1 | 6, 6 | timer, vss | timer, 75.7 fF at tt |
| XD | nfet_01v8 | 0.42, 0.5 | timer, out, vss | timer discharge |
| XTP, XTN | pfet_01v8, nfet_01v8 | 0.42, 4 | tmb, timer | timer inverter |

Every pfet has L of at least 0.5 um, and the subcircuit has no ideal element.

## Operation

At rest the latch is cleared (q low), so the reset switch is off, and the synapse's output charges the membrane. The leak device takes a fixed current of about 118 pA at tt out of it, set by the bias's leak gate, so with 1 nA in the membrane rises at about 0.9 mV/us. The comparator's inp is the membrane and its inn is the threshold, so out rises once the membrane has passed the threshold by the comparator's delay times the membrane's slope. out sets the latch (q high), which turns the reset switch on and pulls the membrane to ground within a fraction of a microsecond. The comparator then falls again.

The latch is a set-dominant AOI21 with an inverter: qb = not((q and tmb) or out), q = not(qb). While out is high the latch is held set whatever the timer does. Once out is low, q holds itself through tmb until the timer has run out. The timer capacitor is discharged by XD while out is high and charged by the bias's timer output (2.57 nA at tt) while out is low. Its long-channel inverter holds tmb high until the timer node reaches the inverter's trip, about 0.68 V at tt (the timer node as the spike falls, read from a tt run), and then the latch clears. The refractory time therefore starts only after the comparator has fallen, and the clear cannot race the discharge (design review, G1). The trip lies far below 1.5 V, up to which the bias's outputs hold their current within 1%. The spike port is a separate inverter on qb, so its load stays off the latch.

In the AOI21 the pfet gated by out sits at vdd and the two pfets gated by q and tmb sit at qb. With the order reversed, the node between the stacks was left charged at vdd while out was high and shared its charge onto qb as out fell, which pulled that node from 1.73 V to 0.66 V in a run at tt with a 0.1 us step. With the present order that node can reach qb only through q or tmb, when the latch is clearing anyway.

Until the bias runs, the comparator's output stage is undefined, so an unbiased comparator can set the latch once at power-on. The start-up bench shows that the neuron then fires at its normal rate once the bias runs, after a 10 ms ramp and after a power cycle.

## Membrane capacitor

We chose 1 pF, one cap_mim_m3_1 of 22 um x 22 um. The committed fit gives 981.2 fF at tt, sf and fs, 1103.4 fF at ss and 865.8 fF at ff (area times the fitted area capacitance plus perimeter times the fitted fringe). This is the plan's value, on which the noise, supply and spread budgets were made. The layout must draw it over a resistor sub-array of about its size with heads and joins inside (design review, N1), and the value does not change when a later layout changes the resistor's pitch or length. The other choice, the whole array's 1.5 pF to 1.8 pF, would tie C to the resistor's drawn area and lengthen every transient by that factor. The other capacitance on vmem (the comparator's input gate, the synapse's output drain, the leak and reset drains) is not in these figures.

## Leak and threshold

The leak is one nfet_01v8 of W 0.42 um, L 10 um, whose gate is on the bias's leak diode of 22 units of the same device (design note Beta-multiplier bias, Leak gate). The threshold is two diode-connected nfets of W 3 um, L 1 um in series, fed by the bias's threshold output. The figures below come from benches/neuron_parts.sp, which holds vmem at 0.4 V and reads the threshold, the net charging current with 1 nA in, and the leak with no input, by `signoff sim signoff/lif_neuron.toml neuron_parts --schematic`.

| corner | threshold | leak | net charging current, 1 nA in |
| --- | --- | --- | --- |
| tt, 1.8 V, 27 C | 0.793 V | 118.3 pA | 0.891 nA |
| ss, 1.71 V, 0 C | 0.887 V | 92.3 pA | 0.915 nA |
| ff, 1.89 V, 85 C | 0.628 V | 171.3 pA | 0.839 nA |
| sf, 1.8 V, 27 C | 0.727 V | 118.7 pA | 0.890 nA |
| fs, 1.8 V, 27 C | 0.860 V | 118.1 pA | 0.891 nA |

The lowest leak, 92.3 pA at ss, is above the 65 pA floor. The bias's own row holds its leak figure (a leak device with its drain at 0.2 V) at every corner after extraction. With mismatch at fs, 0 C, 1.71 V on the high sheet with the card's temperature coefficient, 5 of 80 samples fall under 65 pA (design note Beta-multiplier bias, Known weaknesses).

## Timer

The timer capacitor is a 6 um x 6 um MIM, 75.7 fF at tt, 87.0 fF at ss and 65.3 fF at ff. By hand the refractory time is C V_trip / I_timer, about 20 us at tt and 12.2 us at ff with the MIM alone and the trip read at tt. The firing bench prints the narrowest spike of each run at 0.9 VDD (width_min_us), which includes the comparator's fall and the inverter's gate capacitance.

| corner | spike width, nominal | narrowest over 30 samples | C V_trip / I_timer |
| --- | --- | --- | --- |
| tt | 22.5 us | 17.3 us | 20.0 us |
| ss | 30.7 us | 25.8 us | 29.4 us |
| ff | 16.5 us | 12.6 us | 12.2 us |
| sf | 21.8 us | 16.1 us | 20.1 us |
| fs | 24.2 us | 21.4 us | 19.9 us |

The bias review found the timer current rising to 4.14 nA at ff with the card's temperature coefficient on the resistor, which ngspice does not apply, and to 5.07 nA at the worst of 40 mismatch seeds (design review, B6). The ff samples above already carry their own mismatch, and the card's coefficient would shorten them by 3.64/4.14, which puts the narrowest ff sample at about 11.1 us. Scaled to 5.07 nA, the nominal ff width becomes 11.8 us. Both are above the 10 us that the plan asks, and both scalings are pessimistic, because the comparator's fall does not scale with the timer current. The widths at a 5 us maximum step are read to within a few microseconds, because the step sets where the timer's ramp is sampled. At a 0.5 us step the nominal tt width is 26.2 us.

## Rows on the schematic

The benches are benches/firing.sp, benches/startup.sp and benches/recovery.sp. Each writes vmem and spike (and the start-up bench each supply) with wrdata into its run folder, and the spike counter (`python -m ellnoisesizer.spikes`, the bench's post script) prints the figures. A spike counts only where the spike port rises above 0.9 VDD and vmem then falls below 0.1 V before the next rise, so a neuron that hangs near its threshold prints no rate and one that rests high prints no spikes. The firing bench prints the rate over the first three whole periods from rest (rate_hz), the start-up bench the rate after a 10 us ramp, after a 10 ms ramp and after a power cycle (on for 1 ms, at 0 V for 1 ms, then a 10 ms ramp), each over the first three whole periods after its own supply is up, and rate_ratio twice (slow over fast, cycle over fast). signoff judges both printed ratios. Every transient but recovery starts from `.ic v(vmem)=0` without uic, where the .op has the latch cleared, and recovery starts from `.ic v(vmem)={vdd}`.

The figures are from `signoff sim signoff/lif_neuron.toml firing startup recovery neuron_parts --schematic --corner C`, once for each corner (`make neuron-sim` runs the same). signoff draws the 30 mismatch samples of the spread row at every corner. The rates are from the same command with `--samples 0`.

| row | limit | tt | ss | ff | sf | fs |
| --- | --- | --- | --- | --- | --- | --- |
| firing_rate_spread, sigma/mean of 30 samples | at most 0.10 | 0.0349 | 0.0310 | 0.0442 | 0.0354 | 0.0344 |
| rate at 1 nA, nominal | | 1065.0 Hz | 871.4 Hz | 1427.8 Hz | 1159.0 Hz | 985.1 Hz |
| bias_startup, rate_ratio (slow, cycle) | 0.9 to 1.1 | 0.9992, 0.9986 | 1.0002, 1.0017 | 1.0003, 1.0000 | 0.9997, 1.0003 | 1.0006, 1.0000 |
| reset_recovery, spikes in 5 ms | at least 2 | 5 | 4 | 7 | 5 | 4 |

The worst figures are 4.42% spread at ff, a ratio of 0.9986 at tt and 4 spikes at ss and fs. At sf, 0 C, 1.71 V, where the bias review saw the bias start 1.4 ms after a 10 ms ramp after a power cycle (design review, B9), the ratios are 1.0002 after the slow ramp and 0.9973 after the power cycle (`signoff sim signoff/lif_neuron.toml startup --schematic --corner sf --at temp=0 --at vdd=1.71`). The extracted items of these rows stay pending until the neuron is drawn.

## Corner crossings

The firing, start-up, recovery and parts benches were run once at each of three crossings of process, supply and temperature on the schematic, with `signoff sim signoff/lif_neuron.toml firing startup recovery neuron_parts --schematic --corner C --at vdd=V --at temp=T --samples 0`. The passives stay at the process corner's own (signoff's --at sets only the deck's parameters), so transistors against passives are not crossed. Every row held.

| process, supply, temperature | threshold | leak | rate | spike width | rate_ratio (slow, cycle) | spikes in 5 ms from the supply |
| --- | --- | --- | --- | --- | --- | --- |
| ff, 1.71 V, 85 C | 0.626 V | 167.6 pA | 1443.0 Hz | 14.8 us | 1.0003, 1.0014 | 7 |
| ff, 1.89 V, 0 C | 0.835 V | 127.9 pA | 1134.9 Hz | 20.0 us | 1.0007, 0.9999 | 5 |
| ss, 1.71 V, 85 C | 0.675 V | 123.7 pA | 1102.6 Hz | 24.5 us | 0.9996, 1.0002 | 5 |

## Period by hand

The period is the ramp from the reset to the trip plus the refractory time:

T = C (V_th - V_rest + V_excess) / (I_in - I_leak) + t_refr

with V_rest = 0 (the reset leaves the membrane within 2 mV of ground), I_in - I_leak the net charging current of the table above, and V_excess the comparator's delay times the membrane's slope. The delay is the schematic figure of `signoff sim signoff/lif_neuron.toml comparator_timing --schematic` at 1 mV/us and 2.5 nA of bias, scaled by 2.5 nA over the bias's own ibias at that corner. t_refr is C_timer V_trip / I_timer from the timer table.

| corner | C | slope | delay | V_excess | ramp | t_refr | T, hand | rate, hand | rate, simulated | simulated / hand |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 981.2 fF | 0.908 mV/us | 23.3 us | 21.2 mV | 897.2 us | 20.0 us | 917.2 us | 1090.3 Hz | 1065.0 Hz | 0.977 |
| ss | 1103.4 fF | 0.829 mV/us | 26.7 us | 22.1 mV | 1096.7 us | 29.4 us | 1126.1 us | 888.0 Hz | 871.4 Hz | 0.981 |
| ff | 865.8 fF | 0.969 mV/us | 18.9 us | 18.3 mV | 666.7 us | 12.2 us | 678.9 us | 1472.9 Hz | 1427.8 Hz | 0.969 |
| sf | 981.2 fF | 0.907 mV/us | 21.8 us | 19.7 mV | 823.3 us | 20.1 us | 843.4 us | 1185.7 Hz | 1159.0 Hz | 0.978 |
| fs | 981.2 fF | 0.908 mV/us | 24.8 us | 22.5 mV | 971.1 us | 19.9 us | 991.0 us | 1009.1 Hz | 985.1 Hz | 0.976 |

The simulation is 2% to 3% slower at every corner. About 2% is the capacitance on vmem besides the MIM, which the hand figure leaves out, and the rest is the timer's inverter gate. The trip excess alone moves the rate by 2.3% to 2.8%, so a swapped sense of the delay would show as well.

## Spread by hand

The rate is the net current over C (V_th + V_excess), so at tt each source of mismatch enters as its own relative sigma times its weight. The Pelgrom figures are the committed fits (design note Device layer): for nfet_01v8 a pair of one-unit devices differs by A_VT (1 + a_L / L)(1 + a_W / W) / sqrt(WL) with A_VT = 4.606 mV um, a_L = 0.068 um and a_W = 0.305 um, and one pfet_01v8 instance has sigma(VT) = 5.856 mV um / sqrt(WL). Currents move by sigma(VT) / (n UT), with n UT = 37.5 mV for the nfets (n = 1.45 from the EKV fit) and 55.3 mV for the bias's pfet outputs, taken as the synapse's pfet figure at 1 nA (design note Mirror synapse).

| source | sigma of the source | weight | sigma of the rate |
| --- | --- | --- | --- |
| synapse output at 1 nA | 2.74% (design note Mirror synapse, hand figure) | 1.008 nA / 0.891 nA | 3.10% |
| leak: device against its 22-unit diode | 2.82 mV, 7.53% | 118 pA / 891 pA | |
| leak: bias's two output units against the eight-unit pfet diode | 4.63 mV, 8.37% | | 1.50% (both leak terms) |
| threshold: the stack's two nfets (W 3, L 1) | 3.13 mV | 1 / 814 mV | |
| threshold: its bias current | 8.37%, 6.28 mV on the two diodes | | 0.86% (both threshold terms) |
| comparator offset | 2.645 mV (design note Spike comparator, hand figure) | 1 / 814 mV | 0.32% |
| delay, with the comparator's bias current | 8.37% of 21.2 mV | 1 / 814 mV | 0.22% |
| refractory time, with the timer current | 8.37% of 20 us | 1 / 917 us | 0.18% |
| sum in quadrature | | | 3.58% |

The simulated spread at tt is 3.49% over 30 samples, 0.975 of the hand figure. A sigma over 30 samples is uncertain by about 13%. The hand figure treats the bias's outputs as independent, although they share the pfet diode's error, so the leak and threshold terms are in fact partly correlated.

## Time steps and CPU time

Every neuron bench runs with gear integration, chgtol = 1e-16 C and trtol = 3 at a 5 us maximum step. Trapezoidal steps of 1 us left the membrane at 0.5 V after a reset without an error, and with gear at ngspice's default chgtol and trtol a 5 us step let the latch's femtofarad nodes flip as the comparator fell, which gave spikes 0.6 us wide in samples at four corners (design review, K1 and K2). Each bench was run once at tt at a tenth of its step (0.5 us) with the same options, by `signoff sim ... --schematic --corner tt --samples 0` on a copy of the project whose benches had only their step changed.

| bench | simulated time | figure at 5 us | figure at 0.5 us | difference | CPU at 5 us | CPU at 0.5 us |
| --- | --- | --- | --- | --- | --- | --- |
| firing | 6 ms (5 ms at 0.5 us) | 1065.0 Hz | 1062.1 Hz | 0.27% | 9.7 s | 23.6 s |
| startup | 17 ms, three neurons | 0.9992, 0.9986 | 1.0000, 1.0000 | 0.14% | 220 s | 489 s |
| recovery | 5 ms | 5 spikes | 5 spikes | 0 | 9.0 s | 24.5 s |
| neuron_parts | two .op | | | | under 1 s | |

The CPU times are on one thread at tt, each bench's run.sp run alone under ngspice with signoff's .spiceinit. A sign-off run holds 150 firing runs (30 samples at each of five corners), five start-up runs and five recovery runs: about 1440 s, 1000 s and 45 s of CPU, about 41 minutes in all, or about 21 minutes of wall time on two cores. The start-up bench's cost is set by trtol = 3 more than by the step: at trtol = 7 it took 106 s.

## Known weaknesses

- The schematic netlists give no drain areas or perimeters, so the latch's and timer's nodes have only gate capacitance here. The benches' options (above) are set for these femtofarad nodes, and the layout will add capacitance.
- The leak and the comparator bias spread with mismatch as listed in the design note Beta-multiplier bias (ellnoisesizer:neuron:leak_tracking, ellnoisesizer:neuron:comparator_bias_spread).
- Nothing here is judged after extraction yet: the neuron is not drawn, and its area, noise and supply rows are open (signoff/pending).
