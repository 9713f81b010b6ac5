# Leaky integrate-and-fire neuron

The neuron (cell lif_neuron) integrates the synapse's output current on a 1 pF MIM capacitor, compares the membrane with a threshold near 0.8 V, and on a spike holds the membrane at ground for a refractory time set by its timer, which after extraction makes the spike 24.3 us to 48.7 us wide over the corners (Timer, below). It is built on the three signed-off cells as they stand: mirror_synapse copies the input into the membrane, spike_comparator compares, and beta_bias gives the comparator's bias, the threshold current, the timer current and the leak gate. The neuron adds its own leak, threshold stack, set-dominant latch, reset switch, timer and spike output. It is drawn whole as one flat cell (Layout, below), and signoff judges its rows on that drawing after extraction. Its sized netlist, netlists/lif_neuron.spice, keeps the three cells as instances of their own sized netlists beside the neuron's own devices, and LVS flattens them against the layout.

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
| XL1 to XL4 | nfet_01v8 | 0.42, 10 | vmem, leak_gate, leak_1; leak_1, leak_gate, leak_2; leak_2, leak_gate, leak_3; leak_3, leak_gate, vss | leak stack |
| XT1, XT2 | nfet_01v8 | 3, 1 | threshold, threshold, th_mid; th_mid, th_mid, vss | threshold stack |
| XR | nfet_01v8 | 0.42, 0.5 | vmem, q, vss | reset switch |
| XAP1 to XAP3, XAN1 to XAN3 | pfet_01v8, nfet_01v8 | 0.42, 0.5 | qb | AOI21 of the latch |
| XQP, XQN | pfet_01v8, nfet_01v8 | 0.42, 0.5 | q, qb | latch inverter |
| XSP, XSN | pfet_01v8, nfet_01v8 | 0.42, 0.5 | spike, qb | spike output |
| XCT | cap_mim_m3_1 | 6, 6 | timer, vss | timer, 75.7 fF at tt |
| XD | nfet_01v8 | 0.42, 0.5 | timer, out, vss | timer discharge |
| XTP, XTN | pfet_01v8, nfet_01v8 | 0.42, 4 | tmb, timer | timer inverter |

Every pfet has L of at least 0.5 um, and the subcircuit has no ideal element.

## Layout

![lif_neuron layout, written by make views](lif_neuron.png)

The neuron is drawn from cells/lif_neuron/floorplan.toml, which takes every group of the synapse, the comparator and the bias from their own floorplans and sizes (design note Layout generator, Parts) and adds the neuron's 20 transistors, each a group of one unit without dummies, and its two capacitors. The cell is 67.45 um x 44.34 um, 2990.7 um2, under the 3000 um2 limit by 9.3 um2 (`ellnoisesizer gds lif_neuron`, and the area row of `signoff run signoff/lif_neuron.toml`).

The nfet region fills a band of about 27 um. The membrane capacitor stands at its lower left over the first 24 segments of the bias's resistor, heads and joins inside the capm. The other 15 segments stand beside it, and the transistor groups fill the rest of the band around them. A p+ bar over the band taps its top, so the band needs no bar inside it. Above the bar the n-well region holds every pfet group and the timer capacitor, which stands in the well as a block of its own. The packer places each block at its lowest free place on the track grid (design note Layout generator, Packing on the grid), and the width of 66 um was chosen by drawing the cell at widths from 50 um to 76 um, where the outline ran from 2990.7 um2 to 3890.6 um2, because a block that no longer fits its band starts a new one.

The area is above the plan's target of 2700 um2. The plan's estimate of 2305 um2 of packed regions assumed the whole resistor under the membrane capacitor, which capm.10 does not allow (design review, N1). The drawn blocks alone come to 2189 um2 (their routing areas as packed), of which the capacitor with its resistor half is 600 um2 and the uncovered half 326 um2. To reach the limit we redrew the bias's resistor as 39 segments of 15.99 um instead of 48 of 13 um (the same 4.59 MOhm within 0.02% by the card, and 24 segments fit under the 22 um capm), packed both regions on the grid with no free track between blocks, and let the membrane capacitor keep only its plate's enclosure to the transistor groups beside it. A synapse of 20 um2 a side at W = 2 um, L = 5 um draws the neuron at 2917.4 um2 with the same packer, and was left as it is.

### Coupling into the membrane

The capacitance-only extraction (build/signoff/lif_neuron/netlists/lif_neuron.spice of `signoff run signoff/lif_neuron.toml`) puts these wiring capacitances on vmem, besides the 22 um x 22 um capacitor itself. Device capacitances (the comparator's input gates, the synapse's and leak's drains, the reset switch's overlap) are in the models and not in this list.

| other net | capacitance to vmem | what it is |
| --- | --- | --- |
| vss | 49.0 fF | the capacitor's plates overlapping on met4 over met3 (about 34 fF, as in the MIM sampler), and vmem's wiring over the substrate |
| the resistor's inner nodes, 35 nets | 1.74 fF together | the segments and joins under the capacitor's bottom plate, which shields most of them |
| threshold | 1.70 fF | the comparator's other input, routed beside vmem |
| xbias_nbias | 1.38 fF | the bias's diode gate |
| q | 1.24 fF | the reset switch's gate |
| out | 1.18 fF | the comparator's output |
| spike | 0.50 fF | the spike port |
| timer | 0.22 fF | |

Every other net adds less than 0.9 fF. The nets that swing are q, out and spike, 2.9 fF together, so a spike's edges move the membrane by about 2.9 fF x 1.8 V / 1 pF = 5 mV, and only while the reset switch is already pulling it to ground or has just let it go. The resistor's nodes sit at DC. With 1.74 fF over 35 nodes, the bottom plate shields the resistor well.

## Operation

At rest the latch is cleared (q low), so the reset switch is off, and the synapse's output charges the membrane. The leak stack takes a fixed current of about 129 pA at tt out of it, set by the bias's leak gate, so with 1 nA in the membrane rises at about 0.9 mV/us. The comparator's inp is the membrane and its inn is the threshold, so out rises once the membrane has passed the threshold by the comparator's delay times the membrane's slope. out sets the latch (q high), which turns the reset switch on and pulls the membrane to ground within a fraction of a microsecond. The comparator then falls again.

The latch is a set-dominant AOI21 with an inverter: qb = not((q and tmb) or out), q = not(qb). While out is high the latch is held set whatever the timer does. Once out is low, q holds itself through tmb until the timer has run out. The timer capacitor is discharged by XD while out is high and charged by the bias's timer output (2.57 nA at tt) while out is low. Its long-channel inverter holds tmb high until the timer node reaches the inverter's trip, about 0.68 V at tt (the timer node as the spike falls, read from a tt run), and then the latch clears. The refractory time therefore starts only after the comparator has fallen, and the clear cannot race the discharge (design review, G1). The trip lies far below 1.5 V, up to which the bias's outputs hold their current within 1%. The spike port is a separate inverter on qb, so its load stays off the latch.

In the AOI21 the pfet gated by out sits at vdd and the two pfets gated by q and tmb sit at qb. With the order reversed, the node between the stacks was left charged at vdd while out was high and shared its charge onto qb as out fell, which pulled that node from 1.73 V to 0.66 V in a run at tt with a 0.1 us step. With the present order that node can reach qb only through q or tmb, when the latch is clearing anyway.

Until the bias runs, the comparator's output stage is undefined, so an unbiased comparator can set the latch once at power-on. The start-up bench shows that the neuron then fires at its normal rate once the bias runs, after a 10 ms ramp and after a power cycle.

## Membrane capacitor

We chose 1 pF, one cap_mim_m3_1 of 22 um x 22 um. The committed fit gives 981.2 fF at tt, sf and fs, 1103.4 fF at ss and 865.8 fF at ff (area times the fitted area capacitance plus perimeter times the fitted fringe). This is the plan's value, on which the noise, supply and spread budgets were made. The layout must draw it over a resistor sub-array of about its size with heads and joins inside (design review, N1), and the value does not change when a later layout changes the resistor's pitch or length. The other choice, the whole array's 1.5 pF to 1.8 pF, would tie C to the resistor's drawn area and lengthen every transient by that factor. The other capacitance on vmem (the comparator's input gate, the synapse's output drain, the leak and reset drains) is not in these figures.

## Leak and threshold

The leak is a stack of four nfet_01v8 units of W 0.42 um, L 10 um in series, whose gates are on the bias's leak diode of six units of the same device (design note Beta-multiplier bias, Leak gate). Until this change the leak was one such unit on a diode of 22. The stack carries about the leak output over 20, and it takes far less area in the bias, whose diode shrinks from 22 units to six. The threshold is two diode-connected nfets of W 3 um, L 1 um in series, fed by the bias's threshold output. The figures below come from benches/neuron_parts.sp, which holds vmem at 0.4 V and reads the threshold, the net charging current with 1 nA in, and the leak with no input, by `signoff sim signoff/lif_neuron.toml neuron_parts --schematic --corner C`. The earlier figures are the same run on the design before the stack (its netlists at the commit that precedes it), made on the same day.

| corner | threshold | leak, stack | leak, one unit before | net charging current, 1 nA in | before |
| --- | --- | --- | --- | --- | --- |
| tt, 1.8 V, 27 C | 0.793 V | 129.5 pA | 118.3 pA | 0.879 nA | 0.891 nA |
| ss, 1.71 V, 0 C | 0.887 V | 100.3 pA | 92.3 pA | 0.907 nA | 0.915 nA |
| ff, 1.89 V, 85 C | 0.628 V | 190.4 pA | 170.7 pA | 0.820 nA | 0.839 nA |
| sf, 1.8 V, 27 C | 0.727 V | 129.9 pA | 118.7 pA | 0.878 nA | 0.890 nA |
| fs, 1.8 V, 27 C | 0.860 V | 129.3 pA | 118.1 pA | 0.880 nA | 0.891 nA |

The lowest leak, 100.3 pA at ss, is above the 65 pA floor. At 0.4 V the stack carries 9% to 12% more than the single unit did, because six diode units over a stack of four give the output over about 20 where 22 units gave it over 22. The bias's own row measures the same stack with its drain at 0.2 V, at every corner after extraction. With mismatch at fs, 0 C, 1.71 V on the high sheet with the card's temperature coefficient, the lowest of 80 samples is 70.8 pA (design note Beta-multiplier bias, Leak gate).

## Timer

The timer capacitor is a 6 um x 6 um MIM, 75.7 fF at tt, 87.0 fF at ss and 65.3 fF at ff. By hand the refractory time is C V_trip / I_timer, about 20 us at tt and 12.2 us at ff with the MIM alone and the trip read at tt. The firing bench prints the narrowest spike of each run at 0.9 VDD (width_min_us), which includes the comparator's fall and the inverter's gate capacitance.

| corner | spike width, nominal, schematic | narrowest of 30 samples, schematic | nominal, extracted | narrowest of 30 samples, extracted | C V_trip / I_timer |
| --- | --- | --- | --- | --- | --- |
| tt | 24.8 us | 20.7 us | 35.8 us | 28.9 us | 20.0 us |
| ss | 34.6 us | 28.0 us | 48.7 us | 37.9 us | 29.4 us |
| ff | 16.0 us | 13.3 us | 24.3 us | 20.0 us | 12.2 us |
| sf | 23.4 us | 19.5 us | 33.7 us | 26.8 us | 20.1 us |
| fs | 26.5 us | 21.8 us | 37.8 us | 30.5 us | 19.9 us |

The widths are from the 2 us runs of the table under Rows on the schematic and after extraction. The layout adds capacitance to the timer node (its MIM's plates to the substrate and the wiring), so the extracted widths are 40% to 52% longer.

The bias review found the timer current rising to 4.14 nA at ff with the card's temperature coefficient on the resistor, which ngspice does not apply, and to 5.07 nA at the worst of 40 mismatch seeds (design review, B6). The ff samples above already carry their own mismatch, and the card's coefficient would shorten them by 3.64/4.14, which puts the narrowest ff sample at about 11.7 us on the schematic and 17.6 us after extraction. Scaled to 5.07 nA, the nominal ff width becomes 11.5 us on the schematic and 17.4 us after extraction. All are above the 10 us that the plan asks, and the scalings are pessimistic, because the comparator's fall does not scale with the timer current.

## Rows on the schematic and after extraction

The benches are benches/firing.sp, benches/startup.sp and benches/recovery.sp. Each writes vmem and spike (and the start-up bench each supply) with wrdata into its run folder, and the spike counter (`python -m ellnoisesizer.spikes`, the bench's post script) prints the figures. A spike counts only where the spike port rises above 0.9 VDD and vmem then falls below 0.1 V before the next rise, so a neuron that hangs near its threshold prints no rate and one that rests high prints no spikes. The firing bench prints the rate over the first three whole periods from rest (rate_hz), the start-up bench the rate after a 10 us ramp, after a 10 ms ramp and after a power cycle (on for 1 ms, at 0 V for 1 ms, then a 10 ms ramp), each over the first three whole periods after its own supply is up, and rate_ratio twice (slow over fast, cycle over fast). signoff judges both printed ratios. Every transient but recovery starts from `.ic v(vmem)=0` without uic, where the .op has the latch cleared, and recovery starts from `.ic v(vmem)={vdd}`.

Each row below has two lines. The schematic's figures are from `make neuron-sim`, which runs `signoff sim signoff/lif_neuron.toml firing startup recovery noise power neuron_parts --schematic --corner tt,ss,ff,sf,fs` and draws the spread row's 30 samples at every corner, and the nominal rates from `signoff sim signoff/lif_neuron.toml firing --schematic --samples 0`. The extracted figures are on the neuron's capacitance-only extraction (build/signoff/lif_neuron/netlists/lif_neuron.spice), from `signoff run signoff/lif_neuron.toml`, which judges the spread at tt, with `signoff sim signoff/lif_neuron.toml firing --corner ss,ff,sf,fs` for the spread at the other corners and `--samples 0` for the nominal rates. Every run is at the benches' 2 us step, on the layout drawn at commit ac17c2e.

| row | limit | netlist | tt | ss | ff | sf | fs |
| --- | --- | --- | --- | --- | --- | --- | --- |
| membrane_noise | at most 1 mV | schematic | 0.0755 mV | 0.0790 mV | 0.0763 mV | 0.0753 mV | 0.0756 mV |
| | | extracted | 0.0734 mV | 0.0771 mV | 0.0732 mV | 0.0732 mV | 0.0735 mV |
| supply_current | at most 100 nA | schematic | 35.71 nA | 27.66 nA | 51.81 nA | 35.71 nA | 35.78 nA |
| | | extracted | 36.19 nA | 27.71 nA | 52.96 nA | 36.18 nA | 35.86 nA |
| supply_current_rate | 95 Hz to 105 Hz | schematic | 101.49 Hz | 101.14 Hz | 100.50 Hz | 101.52 Hz | 101.42 Hz |
| | | extracted | 101.56 Hz | 101.17 Hz | 100.80 Hz | 101.60 Hz | 101.50 Hz |
| firing_rate_spread, sigma/mean of 30 samples | at most 0.10 | schematic | 0.0251 | 0.0229 | 0.0317 | 0.0254 | 0.0250 |
| | | extracted | 0.0401 | 0.0378 | 0.0466 | 0.0400 | 0.0401 |
| rate at 1 nA, nominal | | schematic | 1050.3 Hz | 862.9 Hz | 1396.5 Hz | 1141.9 Hz | 971.0 Hz |
| | | extracted | 967.1 Hz | 800.4 Hz | 1269.4 Hz | 1049.3 Hz | 895.3 Hz |
| bias_startup, rate_ratio (both ratios) | 0.9 to 1.1 | schematic | 0.9998 to 1.0000 | 0.9999 to 1.0000 | 1.0000 to 1.0003 | 0.9992 to 1.0002 | 0.9999 to 1.0000 |
| | | extracted | 1.0004 to 1.0009 | 1.0001 to 1.0005 | 1.0000 to 1.0004 | 1.0001 to 1.0004 | 1.0001 to 1.0002 |
| reset_recovery, spikes in 5 ms | at least 2 | schematic | 5 | 4 | 6 | 5 | 4 |
| | | extracted | 4 | 3 | 6 | 5 | 4 |
| cell_area | at most 3000 um2 | layout | 2990.7 um2 | | | | |

Every row holds at every corner on both netlists, and `signoff run signoff/lif_neuron.toml` ends in SIGNOFF PASS. The worst extracted figures are 0.0771 mV of noise at ss, 52.96 nA at ff, 100.80 Hz to 101.60 Hz for the supply's rate, a spread of 4.66% at ff, start-up ratios of 1.0000 to 1.0009, 3 spikes at ss and 2990.7 um2. After extraction the neuron fires 7% to 9% slower, which at tt asks for about 85 fF more on vmem. The layout adds 49 fF of wiring to vss (Coupling into the membrane) and the junctions of the synapse's, the leak's and the reset switch's drains, for which the schematic's devices carry no areas. We have not split the rest between those junctions and the comparator's input. The same extra capacitance costs the recovery bench one spike at tt and ss. The spread after extraction is 1.5 to 1.7 times the schematic's. Extraction renumbers the devices, so each takes another draw of the same seeds than on the schematic, as it does in the comparator (design note Spike comparator), and the new seeds below give 2.90% to 3.61% at tt against the hand figure of 3.58%.

The schematic's figures at 5 us, before the layout, with the single leak unit and with the leak stack, are in the earlier versions of this note. At sf, 0 C, 1.71 V, where the bias review saw the bias start 1.4 ms after a 10 ms ramp after a power cycle (design review, B9), the stack gave ratios of 0.9997 after the slow ramp and 0.9979 after the power cycle on the schematic at 5 us (`signoff sim signoff/lif_neuron.toml startup --schematic --corner sf --at temp=0 --at vdd=1.71`), not run again.

### Firing-rate spread after extraction

The spread row is judged on signoff's fixed seeds. Three more draws of 30 samples at tt on the capacitance-only extraction, `signoff sim signoff/lif_neuron.toml firing --samples 30 --seed S --corner tt`, give these scores. They are not in CI.

| seed | spread at 2 us | rates at 2 us | spread at 5 us |
| --- | --- | --- | --- |
| 11 | 3.61% | 904.9 Hz to 1030.3 Hz | 3.61% |
| 22 | 2.90% | 921.6 Hz to 1018.5 Hz | 2.88% |
| 33 | 3.01% | 908.7 Hz to 1035.1 Hz | 9.27% |

Every seed meets the row. At 5 us seed 33 had two samples whose latch cleared early, one with a spike 4.5 us wide and a rate of 1439.4 Hz and one with a spike of 7 ns, which is what moved the benches to 2 us (Time steps and CPU time).

## Membrane noise

benches/noise.sp draws 50 pA out of syn_in, finds the operating point and runs `.noise` of vmem from 1 Hz to 10 kHz at 20 points a decade, with the input source as the reference. ngspice gives a current source no noise, so the figure is the neuron's own. With 50 pA in against a leak that can sink about 129 pA, the membrane rests 11 mV to 19 mV above ground, where the leak stack's drain is under 4 UT and the stack is in its linear region. The stack's conductance there sets the membrane's pole. The post script (`python -m ellnoisesizer.spikes noise`) prints vmem_rms_mv only where the operating point has vmem under 0.2 V and the spike port under 0.1 VDD, and otherwise exits with an error, which voids the run. A neuron that settles with its membrane at the threshold and the reset switch half on is quiet too, and would otherwise pass the row (design review, C3). tests/test_spikes.py runs the bench on a stand-in whose membrane rests at 0.5 V and on one whose spike port rests high, and both are voided. The same stand-in at 0.5 V, put in place of the neuron's netlist in a scratch copy of the project, gave "the post of bench noise exited with 1" and no value in `signoff sim ... noise --schematic`. The bench's integral was checked on a stand-in of 1 GOhm and 1 pF, which gave 63.90 uV against 63.92 uV for kT/C over the band, so onoise_total is an rms voltage.

| corner | membrane at rest | membrane_noise, vmem_rms_mv | at rest, one unit | vmem_rms_mv, one unit |
| --- | --- | --- | --- | --- |
| tt | 14.9 mV | 0.0755 mV | 13.2 mV | 0.0797 mV |
| ss | 19.3 mV | 0.0790 mV | 17.3 mV | 0.0852 mV |
| ff | 11.0 mV | 0.0763 mV | 9.7 mV | 0.0797 mV |
| sf | 14.9 mV | 0.0753 mV | 13.1 mV | 0.0795 mV |
| fs | 15.0 mV | 0.0756 mV | 13.2 mV | 0.0798 mV |

The figures are from the runs of the table under Rows on the schematic. The worst is 0.0790 mV at ss, under a twelfth of the 1 mV limit. With the stack the membrane rests 1.3 mV to 2.0 mV higher and its noise is 4% to 7% lower. The hand calculation below was made for the single unit and has not been redone for the stack, so the change is not broken down here.

### Noise by hand

This calculation was made for the single leak unit on its 22-unit diode, against that design's simulated figures, and has not been redone for the stack.

The mean square is the integral from 1 Hz to 10 kHz of the current noise into vmem over |g + j 2 pi f C|^2. g is the leak device's conductance at rest, its reverse current over UT in weak inversion: with I_sat = I / (1 - exp(-VDS/UT)) = 127.1 pA at tt this is 2.95 nS, against 3.03 nS from the admittance of vmem in an AC run. C is the MIM's committed fit plus 30 fF of gates and drains on vmem (the AC run's capacitance less the MIM model's own), 1012 fF at tt, so the pole is at 477 Hz. Every noise density comes from the committed fits (design note Device layer), at the gate voltage where the EKV fit carries the simulated current. The thermal part is theta times 4kT mu Q_INV / L^2, and the flicker part is read from the flicker table. The fits are made at tt only, so ss and ff use the tt tables with their own currents and temperature.

- The leak device is in weak inversion at VDS = 13.2 mV, where its two channel currents give 2q(I_f + I_r) = 2qI coth(VDS/2UT), four times 2qI. This is why the membrane is noisier than kT/C (64 uV), since the leak is not in equilibrium.
- The synapse's output pair adds its own noise, and its diode pair's noise reaches the membrane as the input does. The mirror's pole at 1.77 kHz (1.24 nS over 112 fF) lies inside the band and lowers the diode's share by a fifth.
- The bias's leak diode and the pfet output that feeds it act through gm of the leak device over the leak gate's conductance, a factor of 0.0194 at tt.

At tt the leak device gives 80.1% of the hand mean square, the synapse's output pair 9.7%, its diode pair 7.7%, and the leak diode with its pfet 2.5%.

| corner | g | C | flicker share | hand | simulated | simulated / hand |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 3.03 nS | 1012 fF | 4.2% | 77.2 uV | 79.7 uV | 1.032 |
| ss | 2.01 nS | 1133 fF | 7.8% | 81.0 uV | 85.2 uV | 1.051 |
| ff | 4.59 nS | 899 fF | 1.9% | 78.4 uV | 79.6 uV | 1.015 |
| sf | 3.05 nS | 1012 fF | 4.1% | 77.0 uV | 79.5 uV | 1.032 |
| fs | 3.03 nS | 1012 fF | 4.2% | 77.3 uV | 79.8 uV | 1.032 |

ngspice's own per-device figures (the noise2 plot of a run with one summary point) agree term by term within 9% at tt. The simulation is 1.5% to 5% above the hand figure, because the committed thermal factors sit a little below the kit at these biases (0.879 against 0.924 for the leak), the bias's core is not carried (2.9% of the simulated mean square at tt and 6.1% at ss), and at ss and ff the tt flicker table is 0.75 and 1.32 of the kit's flicker for the leak (design review, E11). Taking 2q(I_f + I_r) in place of the fitted thermal form would put the hand figure 11% high at tt, and using the leak figure of 118 pA at 0.4 V as I_sat would put g 14% low. These figures come from scratch decks on the run.sp of each corner's noise run, with signoff's .spiceinit, and a short numpy integration on a log grid. Neither is committed, because the membrane noise predictor of the sizer will replace them.

## Supply current at 100 Hz

benches/power.sp sets its input for 100 Hz and then averages the supply current over one whole period. A neuron's period is the charge to its trip over its net charging current, plus the comparator's delay and the spike's width, so the bench finds these in three steps:

1. Operating points with the membrane held through a 1 ohm resistor give the threshold, then the leak with no input at half the threshold, where a ramp is halfway, and the net charging current at each calibration input. The net current is read at 0.1, 0.3, 0.5, 0.7 and 0.9 of the threshold, and their harmonic mean is taken, because the ramp's duration is the charge times the mean of one over the net current along it.
2. Two calibrations, at 1 nA and 0.5 nA, each start from a membrane at 0.8 of the threshold and time two spikes and the first one's width. From the two ramps (from the end of a spike to the next spike) and their net currents, ramp = Q / net + delay gives the charge Q and the delay.
3. The net current that makes the ramp fill 10 ms less the width and the delay sets the input, through the gain of the mirror and the leak read in step 1, with one correction from the same five operating points at that input.

The final transient starts from a membrane at 0.8 of the threshold and runs past the second spike. The post script (`python -m ellnoisesizer.spikes power`) counts spikes as the firing bench does and averages -i(vdd) from the first spike to the second, so the figure holds exactly one spike, its crowbar charge and one ramp. The supply source feeds both sides of the mirror, so the input current is counted twice, once through the synapse's diode and once into the membrane. For the transients the holding resistor is set to 1e15 ohm, which puts under 1 fA into the membrane. tests/test_spikes.py runs the bench on a stand-in with a 1:1 mirror, a 100 pA leak, a reset from 0.8 V to 0.05 V and 30 nA drawn from vdd: it fires at 99.0 Hz and draws 30.348 nA, where the hand figure is 30 nA plus twice 175 pA. A second stand-in has a leak of 60 pA plus 100 pA a volt, so that the net current falls from 115 pA to 35 pA along the ramp, and the bench sets it to 98.2 Hz. Read at half the threshold alone, as the bench did before, that stand-in ran so much slower than its calibration that the final transient held only one spike and the bench failed.

A first version calibrated once, at 1 nA, with the membrane held at 0.4 V, and put the rate at 104.4 Hz at tt, because the comparator's delay carries more charge at the calibration's steeper ramp. A second calibration at 0.5 nA took the delay out (101.8 Hz at tt), but left 105.3 Hz at ff, outside the 95 Hz to 105 Hz of the rate row. There the net current is a quarter of the input, and the leak and net currents read at 0.4 V are not the ramp's mean (design review, K3). Holding the membrane at half the threshold brought every corner inside. With the leak stack the same bench gave 104.8 Hz at ff, 0.2 Hz inside the row, because the stack's leak at the bottom of the ramp, where it is not yet saturated, is further from its value at half the threshold. The harmonic mean over five points along the ramp put every corner between 100.5 Hz and 101.5 Hz and moved the supply current by under 0.4%.

| corner | input for 100 Hz | supply_current_rate, rate_hz | supply_current, idd_avg_na | charge to the trip | delay | rate_hz, one unit | idd_avg_na, one unit |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 206.1 pA | 101.44 Hz | 36.00 nA | 793.0 fC | 26.4 us | 101.70 Hz | 35.65 nA |
| ss | 198.6 pA | 101.12 Hz | 27.70 nA | 996.2 fC | 24.9 us | 101.06 Hz | 27.69 nA |
| ff | 239.6 pA | 100.53 Hz | 51.81 nA | 556.8 fC | 25.1 us | 103.60 Hz | 52.61 nA |
| sf | 199.6 pA | 101.53 Hz | 35.82 nA | 727.5 fC | 25.0 us | 102.08 Hz | 35.81 nA |
| fs | 212.8 pA | 101.38 Hz | 35.71 nA | 858.9 fC | 27.1 us | 101.46 Hz | 35.65 nA |

The figures are from `signoff sim signoff/lif_neuron.toml power --schematic --corner C` with the leak stack and the bench as described above. The last two columns are the single unit on the earlier bench, from the runs of the table under Rows on the schematic. The worst supply current is 51.8 nA at ff, against the 100 nA limit, and the rates lie between 100.5 Hz and 101.5 Hz. The stack needs 7 pA to 17 pA more input for 100 Hz, which flows twice, so the supply current moves by under 0.4 nA at four corners. At ff it is 0.8 nA lower than the single unit's on the earlier bench (52.61 nA at 103.6 Hz), of which the earlier bench's rate on the stack accounts for little (51.75 nA at 104.8 Hz), and the rest has not been broken down. As a check of the calibration, the charge to the trip comes out near C times the threshold, 793 fC at tt against 802 fC for the MIM and the other 30 fF on vmem at 0.793 V, and the delay near the comparator's 23.3 us at the bias's 2.57 nA (Period by hand).

### Supply current by hand

This calculation was made for the single leak unit and the earlier bench, against that design's simulated figures, and has not been redone for the stack.

The supply current is the sum of the blocks' steady draws during the ramp and the charge of each spike times the rate. The steady parts come from the cells' own design notes.

- The bias draws both core branches and its four outputs, 30.7 nA at tt (design note Beta-multiplier bias, Reference). In the neuron the timer output stops once the timer capacitor has charged to the supply, so its branch (about the comparator's ibias, 2.57 nA at tt) is taken off. Recharging the timer after each spike takes 0.17 pC.
- The comparator draws its gain-stage sink from vdd at every point of the ramp, 3.35 nA at 2.5 nA of bias, and its 5 nA tail only once the input pair's vmem side conducts (design note Spike comparator, Delay and supply current). Both scale with the bias's ibias at the corner. In a run with a supply for each block the tail was half on at vmem = 0.32 V at tt (0.37 V at ss, 0.23 V at ff), so the tail is counted over the share of the ramp above that point.
- The input flows twice, once through the synapse's diode and once into the membrane.
- A spike adds the crowbar charge of the comparator's output inverter, which sits near its trip for about 0.85 us because the reset ends the comparator's rise at 1.1 V, the timer inverter's charge as the timer ramps through its trip, and the latch's. These charges come from the same run with a supply for each block and a 0.1 us step: 2.92 pC, 1.35 pC and 0.08 pC at tt, 0.66 pC, 0.46 pC and 0.03 pC at ss, 10.5 pC, 3.0 pC and 0.21 pC at ff. The review's 3.3 pC at tt holds, but its 14 pC to 15 pC at ff matches the bench's 5 us step, not the resolved 10.5 pC. The charge is carried, not starved away, since it is 1.4 nA of 52 nA at ff.
- The off devices of the latch, the spike inverter and the timer inverter leak 1.6 pA at tt and 8.2 pA at ff (single devices at VGS = 0 and their sum agree with the run to 0.1 pA). The pfets' off current is mostly GIDL, so the L 4 timer pfet leaks more than the L 0.5 ones, most at ss.

| corner | bias less timer | comparator | input, twice | spike charges times rate | leakage | hand | simulated | simulated at 0.1 us | simulated / hand |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 28.13 nA | 6.50 nA | 0.39 nA | 0.46 nA | 0.002 nA | 35.48 nA | 35.65 nA | 35.62 nA | 1.005 |
| ss | 22.08 nA | 5.06 nA | 0.38 nA | 0.13 nA | 0.002 nA | 27.66 nA | 27.72 nA | 27.61 nA | 1.002 |
| ff | 39.69 nA | 9.42 nA | 0.45 nA | 1.44 nA | 0.008 nA | 51.00 nA | 52.11 nA | 51.64 nA | 1.022 |
| sf | 28.14 nA | 6.58 nA | 0.38 nA | 0.44 nA | 0.002 nA | 35.54 nA | 35.69 nA | 35.64 nA | 1.004 |
| fs | 28.22 nA | 6.52 nA | 0.41 nA | 0.48 nA | 0.001 nA | 35.63 nA | 36.09 nA | 35.63 nA | 1.013 |

The plan's budget of about 32 nA at tt and 55 nA at ff counted the comparator as its 5 nA tail. Charging the comparator at its full 8.5 nA for the whole ramp would put the hand figure 2.0 nA high at tt, and leaving out the input's second path 0.2 nA low. The simulated column is the bench's own figure. The 0.1 us column is the bench's deck with its final transient at a 0.1 us step, where the split supplies sum to the bench's figure within 0.01%.

The resistor's card coefficient gives a second figure (design review, F5). The bias and the comparator scale as one over the resistance, by 1.0049 at tt, 0.937 at ss and 1.149 at ff, and the crowbar charges as its inverse, since a smaller current makes a slower edge. The bias with the card's coefficient is 49.8 nA at ff less its 4.16 nA timer branch. The same bench on a copy of the netlists with every resistor segment's length scaled by the card's factor gave the simulated figures below. The stack's figures are from the bench as described above, and the single unit's from the earlier bench, with the hand figures made for the single unit.

| corner | simulated, card coefficient | input for 100 Hz | rate_hz | single unit, simulated | single unit, at 0.1 us | single unit, hand | simulated / hand, single unit |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 35.86 nA | 206.8 pA | 101.46 Hz | 36.17 nA | 35.80 nA | 35.65 nA | 1.015 |
| ss | 25.95 nA | 191.9 pA | 101.23 Hz | 25.93 nA | 25.87 nA | 25.94 nA | 0.999 |
| ff | 59.56 nA | 268.3 pA | 100.20 Hz | 59.94 nA | 59.08 nA | 58.22 nA | 1.030 |

The worse of the two figures is 59.6 nA at ff, with the card's coefficient, against the 100 nA limit.

## Corner crossings

Every bench of the neuron was run once at each of three crossings of process, supply and temperature on the schematic with the leak stack, with `signoff sim signoff/lif_neuron.toml firing startup recovery neuron_parts noise power --schematic --corner C --at vdd=V --at temp=T --samples 0`. The passives stay at the process corner's own (signoff's --at sets only the deck's parameters), so transistors against passives are not crossed. Every row held. The single unit gave leaks of 167.6 pA, 127.9 pA and 123.7 pA at the three crossings, and held every row too.

| process, supply, temperature | threshold | leak | rate | spike width | rate_ratio (slow, cycle) | spikes in 5 ms from the supply |
| --- | --- | --- | --- | --- | --- | --- |
| ff, 1.71 V, 85 C | 0.626 V | 186.3 pA | 1412.5 Hz | 14.2 us | 0.9995, 0.9996 | 7 |
| ff, 1.89 V, 0 C | 0.835 V | 138.2 pA | 1121.2 Hz | 19.8 us | 1.0016, 1.0009 | 5 |
| ss, 1.71 V, 85 C | 0.675 V | 138.8 pA | 1085.2 Hz | 23.3 us | 0.9995, 0.9997 | 5 |

| process, supply, temperature | membrane at rest | vmem_rms_mv | input for 100 Hz | rate_hz | idd_avg_na |
| --- | --- | --- | --- | --- | --- |
| ff, 1.71 V, 85 C | 11.2 mV | 0.0767 mV | 235.9 pA | 100.47 Hz | 49.72 nA |
| ff, 1.89 V, 0 C | 12.7 mV | 0.0728 mV | 209.4 pA | 101.62 Hz | 39.28 nA |
| ss, 1.71 V, 85 C | 16.1 mV | 0.0767 mV | 210.2 pA | 101.03 Hz | 36.95 nA |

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

The simulation is 2% to 3% slower at every corner. About 2% is the capacitance on vmem besides the MIM, which the hand figure leaves out, and the rest is the timer's inverter gate. The trip excess alone moves the rate by 2.3% to 2.8%, so a swapped sense of the delay would show as well. The table was made for the single leak unit, with that design's net currents and simulated rates. With the stack the net current falls by 0.9% to 2.3% and the simulated rate by the same amounts (0.9% to 2.2%, Rows on the schematic), as the period's form expects.

## Spread by hand

The rate is the net current over C (V_th + V_excess), so at tt each source of mismatch enters as its own relative sigma times its weight. The Pelgrom figures are the committed fits (design note Device layer): for nfet_01v8 a pair of one-unit devices differs by A_VT (1 + a_L / L)(1 + a_W / W) / sqrt(WL) with A_VT = 4.606 mV um, a_L = 0.068 um and a_W = 0.305 um, and one pfet_01v8 instance has sigma(VT) = 5.856 mV um / sqrt(WL). Currents move by sigma(VT) / (n UT), with n UT = 37.5 mV for the nfets (n = 1.45 from the EKV fit) and 55.3 mV for the bias's pfet outputs, taken as the synapse's pfet figure at 1 nA (design note Mirror synapse).

| source | sigma of the source | weight | sigma of the rate |
| --- | --- | --- | --- |
| synapse output at 1 nA | 2.74% (design note Mirror synapse, hand figure) | 1.008 nA / 0.879 nA | 3.14% |
| leak: stack of four against its six-unit diode, 2.764 mV a unit times sqrt(1/4 + 1/6) | 1.78 mV, 4.76% | 129.5 pA / 879 pA | |
| leak: bias's two output units against the eight-unit pfet diode | 4.63 mV, 8.37% | | 1.42% (both leak terms) |
| threshold: the stack's two nfets (W 3, L 1) | 3.13 mV | 1 / 814 mV | |
| threshold: its bias current | 8.37%, 6.28 mV on the two diodes | | 0.86% (both threshold terms) |
| comparator offset | 2.645 mV (design note Spike comparator, hand figure) | 1 / 814 mV | 0.32% |
| delay, with the comparator's bias current | 8.37% of 21.2 mV | 1 / 814 mV | 0.22% |
| refractory time, with the timer current | 8.37% of 20 us | 1 / 917 us | 0.18% |
| sum in quadrature | | | 3.58% |

With the single leak unit on its 22-unit diode the leak term was 2.82 mV (7.53%) and both leak terms 1.50% of the rate, and the sum was also 3.58%. The stack's smaller nfet term is offset by its larger share of the net current. The simulated spread at tt is 2.73% over 30 samples with the stack and 2.77% with the single unit, 0.76 and 0.77 of the hand figure. A sigma over 30 samples is uncertain by about 13%, and the synapse dominates the sum. Its own bench gives 1.77% over the same 30 samples on the schematic (`signoff sim signoff/lif_neuron.toml synapse --schematic --corner tt`) against 2.74% by hand, and with that figure in place of the hand one the sum is 2.66%. The hand figure treats the bias's outputs as independent, although they share the pfet diode's error, so the leak and threshold terms are in fact partly correlated.

## Time steps and CPU time

Every neuron bench runs with gear integration, chgtol = 1e-16 C and trtol = 3, at a 2 us maximum step. Trapezoidal steps of 1 us left the membrane at 0.5 V after a reset without an error, and with gear at ngspice's default chgtol and trtol a 5 us step let the latch's femtofarad nodes flip as the comparator fell, which gave spikes 0.6 us wide in samples at four corners (design review, K1 and K2).

### On the schematic, at 5 us

Until the neuron was drawn the benches stepped at 5 us. Each transient bench was then run once at tt at a tenth of its step (0.5 us) with the same options, by `signoff sim ... --schematic --corner tt --samples 0` on a copy of the project whose benches had only their step changed, with the single leak unit and the earlier form of the power bench.

| bench | simulated time | figure at 5 us | figure at 0.5 us | difference | CPU at 5 us | CPU at 0.5 us |
| --- | --- | --- | --- | --- | --- | --- |
| firing | 6 ms (5 ms at 0.5 us) | 1065.0 Hz | 1062.1 Hz | 0.27% | 9.7 s | 23.6 s |
| startup | 17 ms, three neurons | 0.9992, 0.9986 | 1.0000, 1.0000 | 0.14% | 220 s | 489 s |
| recovery | 5 ms | 5 spikes | 5 spikes | 0 | 9.0 s | 24.5 s |
| power | 21.5 ms (2.5 ms and 5 ms of calibration, 14 ms of the final run) | 101.75 Hz, 35.65 nA | 101.75 Hz, 35.63 nA | 0.00%, 0.06% | 18.4 s | 87.7 s |

### On the extracted neuron, at 2 us

On the extracted neuron 5 us was too coarse twice. At ss the start-up bench lost its power-cycle neuron (below, Start-up tolerance on the extracted neuron), and in a new-seed draw of the firing row (seed 33, Firing-rate spread after extraction) one sample's latch cleared early, with a spike 4.5 us wide and a rate of 1439.4 Hz. That sample's run.sp, run alone under ngspice with signoff's .spiceinit, reads 1439.4 Hz at 5 us, 959.6 Hz at 2 us and 958.0 Hz at 0.5 us. Every transient bench of the neuron therefore steps at 2 us. Each was run once at tt at 2 us and at 0.2 us on the capacitance-only extraction of the layout drawn at commit ac17c2e (unchanged since), by `signoff sim signoff/lif_neuron.toml BENCH --corner tt --samples 0`, the 0.2 us runs on a copy of the project whose benches had only their step changed.

| bench | figure at 2 us | figure at 0.2 us | difference |
| --- | --- | --- | --- |
| firing | 967.09 Hz | 965.07 Hz | 0.21% |
| startup, rates after the fast ramp, the slow ramp and the power cycle | 966.46, 967.35, 966.82 Hz | 965.27, 965.32, 965.13 Hz | 0.21% at most |
| startup, rate_ratio (slow, cycle) | 1.0009, 1.0004 | 1.0001, 0.99985 | 0.09% at most |
| recovery | 4 spikes | 4 spikes | 0 |
| power | 101.56 Hz, 36.19 nA | 101.63 Hz, 35.94 nA | 0.07%, 0.71% |

Every figure moves by less than 1%. The supply figure still lies above the finer run, as on the schematic (design review, K4).

### CPU time

Each figure below is the CPU time (user and system) of `signoff sim signoff/lif_neuron.toml BENCH --corner tt --samples 0 -j 1`, one run on one thread at tt with the benches at 2 us, on the schematic (`--schematic`), on the capacitance-only extraction (the sign-off configuration) and on the Magic-extracted RC netlist (`-D neuron_parasitics=rc`). Extraction and the post script are included and take about 2 s. The start-up bench with resistance was stopped by signoff's limit of 30 minutes a run after 1017 s of CPU, and its run.sp run alone under ngspice had used over 2800 s when this note was written. Its figure at 5 us, 3588 s, is from the same kind of run before the benches moved to 2 us.

| bench | simulated time | schematic | capacitance only | with resistance | resistance over capacitance only |
| --- | --- | --- | --- | --- | --- |
| firing | 6 ms | 16.9 s | 12.3 s | 332.7 s | 27 |
| startup | 17 ms, three neurons | 306.1 s | 222.8 s | over 2800 s, not run to the end (3588 s at 5 us) | over 12 |
| recovery | 5 ms | 15.3 s | 12.5 s | 217.5 s | 17 |
| power | 21.5 ms (2.5 ms and 5 ms of calibration, 14 ms of the final run) | 37.0 s | 30.6 s | 547.8 s | 18 |
| noise | .op and 81 points of .noise | 1.8 s | 2.7 s | 10.9 s | 4.0 |
| neuron_parts | two .op | 1.5 s | 2.2 s | 8.5 s | 3.8 |

With resistance the neuron's transients cost 17 to 27 times as much as with capacitance only, because every wire of the bias and the comparator then adds nodes that the step control must follow. A sign-off run holds the spread row's 30 firing samples at tt and one run of each other bench at each of the five corners, about 1760 s of CPU on the capacitance-only extraction and over 27,000 s with resistance, which two cores cannot give in CI's hour. The neuron's benches therefore run on the capacitance-only extraction (design review, V2), and the RC netlist is written in every CI run (`make neuron-rc`, build/extracted-neuron-rc/lif_neuron.spice) and compared below. The earlier figures of the comparator and the bias (4.1 s on the schematic against 28.2 s with resistance for the comparator's 1000-point sweep, 4.95 s against 43.8 s and 5.25 s with capacitance only for the bias's start-up bench) came from the same kind of runs before the neuron was drawn. The comparator's sweep now takes a coarse and a fine pass (design note Spike comparator). The capacitance-only extraction runs faster than the schematic on every transient of the neuron, which we have not explained.

`.ci/run` on a clean clone at commit 4b83021, pinned to two cores with an empty HOME, took 1218 s and ended in SIGNOFF PASS, the spec stage 1057 s of it.

### The two extractions compared

V6 of the design review asks for every bench at tt on both extractions at its tenth-step setting, with a tolerance of twice the spread that the capacitance-only run shows between its two step settings. The runs at 0.2 us with resistance were made by running each bench's run.sp from the capacitance-only runs above alone under ngspice, with signoff's .spiceinit and the RC netlist that `signoff extract` writes with `-D neuron_parasitics=rc` in place of cells.spice, and the post script run on the result. noise and neuron_parts have no time step and are compared at their own settings. The layout compared is the one drawn at commit ac17c2e.

| bench and figure | capacitance only, 2 us | capacitance only, 0.2 us | tolerance | with resistance, 0.2 us | difference | holds |
| --- | --- | --- | --- | --- | --- | --- |
| firing, rate_hz | 967.09 Hz | 965.07 Hz | 4.04 Hz | 965.17 Hz | 0.10 Hz | yes |
| recovery, spikes | 4 | 4 | 0 | 4 | 0 | yes |
| power, rate_hz | 101.56 Hz | 101.63 Hz | 0.14 Hz | 101.65 Hz | 0.02 Hz | yes |
| power, idd_avg_na | 36.19 nA | 35.94 nA | 0.51 nA | 35.93 nA | 0.002 nA | yes |
| startup, rate_ratio (slow, cycle) | 1.0009, 1.0004 | 1.0001, 0.99985 | 0.0017, 0.0010 | not finished | | not shown |
| noise, vmem_rms_mv | 0.073391 mV | | | 0.073402 mV | 0.015% | yes |
| neuron_parts, leak_pa and threshold_v | 129.52 pA, 0.79315 V | | | 129.48 pA, 0.79313 V | 0.03%, 0.003% | yes |

At their own 2 us step the two extractions agree as closely: 966.04 Hz with resistance against 967.09 Hz for firing, 4 spikes for recovery, and 101.58 Hz and 36.27 nA against 101.56 Hz and 36.19 nA for power.

The start-up bench with resistance at 0.2 us did not run to the end. Before the benches moved to 2 us the same comparison was made with 5 us and 0.5 us on the layout of commit 3850c10 (the same drawing), with `signoff sim` on a copy of the project whose benches had only their step changed, the start-up bench with resistance at 0.5 us taking about 7800 s of CPU. There the start-up bench's rates agreed within 0.4 Hz (tolerances of 7.2 Hz to 7.5 Hz), but its ratios, in which the step's shift of the three rates cancels, left tolerances of only 0.00018 (slow ramp) and 0.00015 (power cycle). Capacitance only and resistance gave 1.00013 and 0.999983 after the slow ramp and 1.00002 and 1.00021 after the power cycle at 0.5 us, so the slow ramp held (0.00015 apart) and the power cycle missed (0.00019 apart). Against the present bench's tolerances (0.0017 and 0.0010, from 2 us and 0.2 us above) both differences are small, but the comparison at 0.2 us that V6 asks for is not made. By V6's rule the start-up bench would keep resistance in sign-off. With resistance one run takes about an hour of CPU at 5 us (3588 s at tt) and more at 2 us, so five corners cannot run in CI's hour, and sign-off keeps the bench on capacitance only. This is listed in signoff/pending (ellnoisesizer:neuron:rc_startup). The same 0.5 us runs gave firing 965.54 Hz and 965.64 Hz, recovery 4 spikes on both, and power 101.56 Hz and 36.02 nA against 101.558 Hz and 35.84 nA, all inside their tolerances.

### Start-up tolerance on the extracted neuron

Now that the latch's nodes carry layout capacitance, we ran the start-up bench again to see whether it still needs trtol = 3. Each run below is `signoff sim signoff/lif_neuron.toml startup --corner C --samples 0` on the capacitance-only extraction at commit 3850c1043707c4f3d5166c19f2363e4058f895b8, in three settings: the bench as it then was (trtol = 3, 5 us), trtol = 7 with chgtol kept at 1e-16 C (5 us), and the reference, trtol = 3 at a tenth of the step (`tran 0.5u 17m 0 0.5u`). The last two ran on scratch copies of the bench with only that line changed. The rates and ratios are the post-processor's. The narrowest spike is the shortest time that the spike port of any of the three neurons spends above 0.9 VDD, read from the run's waveforms, and the CPU time is the run's run.sp under ngspice alone on one thread (three runs at a time on four shared cores).

| corner | setting | rate_fast_hz | rate_slow_hz | rate_cycle_hz | rate_ratio, slow and cycle | narrowest spike | CPU |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | trtol 3, 5 us | 969.23 | 969.44 | 969.18 | 1.00022, 0.99994 | 20.8 us (power-up) | 153.6 s |
| tt | trtol 7, 5 us | 969.93 | 968.62 | 970.07 | 0.99865, 1.00015 | 5.0 us at 7.22 ms | 142.2 s |
| tt | trtol 3, 0.5 us | 965.56 | 965.68 | 965.58 | 1.00013, 1.00002 | 24.4 us (power-up) | 472.9 s |
| ss | trtol 3, 5 us | 802.50 | 801.74 | none | 0.99905, none | 37.0 us (power-up) | 125.4 s |
| ss | trtol 7, 5 us | 800.30 | 800.32 | 801.95 | 1.00003, 1.00206 | 34.9 us (power-up) | 101.7 s |
| ss | trtol 3, 0.5 us | 799.79 | 800.01 | 799.97 | 1.00028, 1.00023 | 38.9 us (power-up) | 432.5 s |
| ff | trtol 3, 5 us | 1270.51 | 1270.81 | 1270.47 | 1.00023, 0.99997 | 9.8 us (power-up) | 204.3 s |
| ff | trtol 7, 5 us | 1272.07 | 1273.64 | 1271.09 | 1.00123, 0.99923 | 4.0 us at 6.28 ms | 186.9 s |
| ff | trtol 3, 0.5 us | 1267.58 | 1267.56 | 1267.34 | 0.99998, 0.99981 | 12.0 us (power-up) | 550.8 s |
| sf | trtol 3, 5 us | 1051.76 | 1051.84 | 1052.10 | 1.00008, 1.00033 | 18.3 us (power-up) | 194.7 s |
| sf | trtol 7, 5 us | 1051.88 | 1053.71 | 1050.56 | 1.00174, 0.99874 | 3.8 us at 11.79 ms | 174.3 s |
| sf | trtol 3, 0.5 us | 1049.15 | 1048.82 | 1049.12 | 0.99969, 0.99996 | 21.4 us (power-up) | 472.2 s |
| fs | trtol 3, 5 us | 896.17 | 896.43 | 895.02 | 1.00029, 0.99871 | 25.3 us (power-up) | 150.1 s |
| fs | trtol 7, 5 us | 897.30 | 895.63 | 903.65 | 0.99814, 1.00707 | 5.3 us at 14.55 ms | 129.2 s |
| fs | trtol 3, 0.5 us | 894.13 | 894.13 | 893.96 | 1.00000, 0.99981 | 27.8 us (power-up) | 426.8 s |

The pulse marked power-up is the one that the fast and cycle neurons give 9 us into their 10 us ramp. After it, the narrowest spike is 24.7 us in the reference and 22.3 us at 5 us, both at ff.

At trtol = 7 the latch clears early again. At tt, ff, sf and fs one spike is about a step wide (3.8 us to 5.3 us), under a quarter of the reference's narrowest spike at tt, sf and fs, and the period after it is 0.8% (sf) to 2.5% (fs) short. At fs that period lies inside the power cycle's three periods, so rate_cycle_hz reads 903.65 Hz against 893.96 Hz (1.08%). The start-up bench therefore keeps trtol = 3, and the firing bench was not run at trtol = 7. On the extracted neuron the looser tolerance would save only 94 s of CPU over the five corners (828 s against 734 s), about 19 s or 11% a run, far less than the schematic's 220 s against 106 s at tt.

At 5 us the bench failed at ss. During the power cycle's 10 ms ramp every setting gives a spike at 8.94 ms, with the supply at 1.19 V. It lasts 42 us in the reference and 40 us at trtol = 7, but at 5 us the bias cell leaves its operating point in the same step (threshold from 0.88 V to 1.18 V, leak gate from 0.44 V to 1.07 V) and the spike lasts 480 us. When the comparator's output falls, the membrane is pulled to -0.55 V, and it stays near -0.6 V with the bias in that state to the end of the run. The neuron gives no spike once the supply is up, so the post-processor gives no figure for the power cycle, and the fast and slow rates in the table for that run were computed from its waveforms with the same functions. The inner nets are from a rerun of that run.sp with the latch, timer and bias nets saved, whose waveforms matched the run's exactly. The bias jumps within one time step of 89 ns, and neither the reference nor trtol = 7 shows this state, so we take it to be numerical. The same run.sp run alone under ngspice fires normally at maximum steps of 2 us, 1 us and 0.5 us, and at 5 us without signoff's `ngbehavior=hsa`, so the start-up bench now steps at 2 us. On the same extraction `signoff sim signoff/lif_neuron.toml startup --samples 0` then gives these figures, each rate within 0.16% of the tenth-step reference above.

| corner | rate_fast_hz | rate_slow_hz | rate_cycle_hz | rate_ratio, both |
| --- | --- | --- | --- | --- |
| tt | 966.46 | 967.35 | 966.82 | 1.0004 to 1.0009 |
| ss | 800.26 | 800.64 | 800.36 | 1.0001 to 1.0005 |
| ff | 1269.6 | 1269.7 | 1270.1 | 1.0000 to 1.0004 |
| sf | 1049.5 | 1050.0 | 1049.6 | 1.0001 to 1.0004 |
| fs | 895.36 | 895.54 | 895.44 | 1.0001 to 1.0002 |

At tt the bench costs 222 s of CPU at 2 us against 153.6 s at 5 us (CPU time, above).

## Known weaknesses

- The schematic netlists give no drain areas or perimeters, so the latch's and timer's nodes have only gate capacitance on the schematic. The benches' options (above) are set for these femtofarad nodes. The extracted netlist adds the layout's capacitance, and trtol = 7 still lets the latch clear early on it.
- The leak spreads with mismatch, mostly with the bias's reference, and the lowest of 80 samples on the high sheet with the card's coefficient at fs, 0 C, 1.71 V is 70.8 pA (design note Beta-multiplier bias, Leak gate). The comparator bias spreads too, up to 5.26 nA at ff, where the comparator still meets its offset rows (design note Spike comparator, Bias range).
- The supply bench's 5 us step samples the comparator's output crowbar, about 0.85 us long, coarsely. The charge of one spike then moves from spike to spike (6.0 pC and 7.8 pC at tt against 2.9 pC at a 0.1 us step), and the bench's figure lies 0.1% (tt) to 1.3% (fs) above the same deck with its final transient at 0.1 us. The error is upward and far inside the row's margin, so the step stays (design review, K4).
- The start-up bench's 2 us step was chosen because 5 us let the bias leave its operating point in one run at ss, a state that no shorter step shows. Another bench or corner may meet the same numerical state at its own step. The firing, power and recovery benches keep 5 us and have not shown it.
- The area is 9.3 um2 under its limit. The packing width was chosen by drawing the cell at several widths, and a change to any part's floorplan or sizes can move the outline by hundreds of square microns (design note Layout generator, Packing on the grid).
