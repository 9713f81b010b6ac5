# Beta-multiplier bias

The bias cell (cell beta_bias) makes every bias current of the neuron from one reference. It is a subthreshold beta-multiplier: an nfet diode M1 (two units of W = 2 um, L = 4 um) and an nfet M2 four times its size (eight units) share a gate, M2 has the resistor in its source, and a 1:1 pfet mirror (four units of W = 1 um, L = 4 um a side) forces equal currents. The resistor is 24 segments of res_xhigh_po_0p35 with 26 um of body each, 624 um in all. Four more pfet units copy a quarter of the reference each, which gives 2.5 nA at tt for the comparator's ibias, the threshold branch, the timer and the leak. The leak output feeds a diode (two units of W = 3 um, L = 4 um) whose gate voltage, leak_gate, sets the neuron's leak device.

This note covers the schematic only (cells/beta_bias/template.spice). The cell has no floorplan, layout or sized netlist yet, so it is not in the sign-off configuration and its rows are not held after extraction. signoff/pending lists it (ellnoisesizer:cells:beta_bias).

| port | direction | function |
| --- | --- | --- |
| vdd | supply | 1.8 V |
| vss | supply | ground, the nfet bulks and the resistor's substrate |
| ibias | output | 2.5 nA sourced into the comparator's ibias |
| threshold | output | 2.5 nA sourced into the threshold branch |
| timer | output | 2.5 nA sourced into the latch timer |
| leak_gate | output | gate voltage for the neuron's leak device |

## Start-up

The core has a second stable state with no current. Four diode-connected pfets (W = 0.42 um, L = 1 um) in series pull the node start up from vdd, and an nfet injector (W = 0.42 um, L = 1 um) with its gate on start draws current out of the pfet diode node (pbias), which starts the core. Once the core runs, an nfet that mirrors M1 pulls start down and the injector turns off. The stack sources 0.41 pA at tt and 33 pA at ff against a pull-down that can sink several nA, and the injector then carries 0.08 pA at tt and 3.3 pA at ff. A single always-on long pfet cannot take the stack's place, because even W 0.42 um, L 20 um sources about 0.55 uA (design review, F2).

benches/bias_startup.sp ramps two copies of the cell from 0 V, one in 10 us and one in 10 ms, and reads the comparator bias 3 ms after each ramp. On the schematic:

| corner | after 10 us ramp | after 10 ms ramp | ratio |
| --- | --- | --- | --- |
| tt | 2.600 nA | 2.607 nA | 1.0025 |
| ss | 2.023 nA | 2.024 nA | 1.0003 |
| ff | 3.720 nA | 3.720 nA | 1.0000 |
| sf | 2.599 nA | 2.600 nA | 1.0005 |
| fs | 2.614 nA | 2.614 nA | 1.0001 |

Without the injector the core stays off after both ramps at tt (0.1 pA) and at ss, and the ratio of two dead currents still read 0.93 at ss. The ratio alone therefore cannot catch a missing start-up, and the bench prints the current after the fast ramp too, which must be at least 1 nA (tests/test_bias.py plants this case).

## Reference and leak

In weak inversion with both bulks on vss, the textbook result is I_ref = UT ln K / R. With R = 24 x 191.5 kOhm = 4.60 MOhm (the card's own equation for a 0.35 um segment, heads included) this gives 7.8 nA at tt. The simulation reads 10.28 nA, so M2's source sits at 47.3 mV instead of UT ln 4 = 35.8 mV. We expect the cause to be the model's subthreshold slope factor being larger than its body-effect factor, which scales UT ln K by their ratio, but this was not checked. tests/test_bias.py holds the simulated reference between the textbook value and twice it.

The leak device of the neuron is taken here as an nfet_01v8 of W = 0.42 um, L = 10 um with its drain at 0.2 V, the membrane at rest. benches/bias.sp prints the reference, the leak through that device, the comparator bias and the cell's own supply current.

ngspice applies no temperature coefficient to the resistor body, so the table also gives the figures with the card's tc1 and tc2 applied. They come from a second simulation with each segment's length scaled by the card's factor (0.8705 at ff, 85 C, low sheet; 1.0672 at ss, 0 C, high sheet; 0.9951 at 27 C), and agree with I_ref scaled by hand within 0.2%. The worse of the two leak figures is held against the 65 pA floor.

| corner | I_ref, simulated | I_ref, card tc | leak, simulated | leak, card tc | ibias | supply current |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 10.28 nA | 10.33 nA | 118.7 pA | 119.3 pA | 2.55 nA | 30.5 nA |
| ss | 7.96 nA | 7.45 nA | 84.3 pA | 79.3 pA | 1.98 nA | 23.7 nA |
| ff | 14.73 nA | 16.95 nA | 172.9 pA | 197.7 pA | 3.65 nA | 43.7 nA |
| sf | 10.26 nA | | 164.6 pA | | 2.55 nA | 30.5 nA |
| fs | 10.29 nA | | 85.4 pA | | 2.56 nA | 30.6 nA |

The lowest leak is 79.3 pA at ss with the card's coefficient, above the 65 pA floor. The supply current counts both core branches and the four outputs. tests/test_bias.py runs both benches at all five corners on the template and fails on a leak under 65 pA in either figure, on a start-up ratio outside 0.9 to 1.1, and on a bias under 1 nA after the fast ramp.

The comparator was sized for 2.5 nA into ibias. It gets 1.98 nA at ss and 3.65 nA at ff, or 4.21 nA with the card's coefficient. Its sized netlist, with benches/comparator.sp fed 1.98 nA at ss and 4.21 nA at ff, reads a nominal offset of 0.35 mV and 0.45 mV, the same as at 2.5 nA (schematic, the device layer's corner header).
