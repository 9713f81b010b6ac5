# Beta-multiplier bias

The bias cell (cell beta_bias) makes every bias current of the neuron from one reference. It is a subthreshold beta-multiplier: an nfet diode M1 (two units of W = 1 um, L = 2 um) and an nfet M2 four times its size (eight units) share a gate, M2 has the resistor in its source, and a 1:1 pfet mirror (eight units of W = 0.5 um, L = 2 um a side) forces equal currents. The resistor is 48 segments of res_xhigh_po_0p35 with 13 um of body each, 624 um in all. Four more pfet pairs copy a quarter of the reference each, which gives 2.6 nA at tt for the comparator's ibias, the threshold branch, the timer and the leak. The leak output feeds a diode (two units of W = 2.3 um, L = 2 um) whose gate voltage, leak_gate, sets the neuron's leak device.

| port | direction | function |
| --- | --- | --- |
| vdd | supply | 1.8 V |
| vss | supply | ground, the nfet bulks and the resistor's substrate |
| ibias | output | a quarter of the reference, sourced into the comparator's ibias |
| threshold | output | the same, into the threshold branch |
| timer | output | the same, into the latch timer |
| leak_gate | output | gate voltage for the neuron's leak device |

The leak device of the neuron is taken here as an nfet_01v8 of W = 0.42 um, L = 10 um with its drain at 0.2 V, the membrane at rest. Its current is the leak figure below. By the ratio of W/L alone the leak would be 2.57 nA x 0.042 / 2.3 = 47 pA at tt, where the simulation reads 115.7 pA. The narrow, long leak device and the wide, short diode differ in threshold and slope factor, which this ratio leaves out, so the diode's size was set by simulation for a leak near 115 pA at tt and above 65 pA everywhere.

## Start-up

The core has a second stable state with no current. Four diode-connected pfet stages (each two units of W = 0.42 um, L = 1 um) in series pull the node start up from vdd. An nfet injector (two units of W = 0.42 um, L = 1 um) with its gate on start draws current out of the pfet diode node (pbias), which starts the core. Once the core runs, an nfet that mirrors M1 pulls start down and the injector turns off. A single always-on long pfet cannot take the stack's place, because even W 0.42 um, L 20 um sources about 0.55 uA (design review, F2).

| corner | stack current | injector current, running |
| --- | --- | --- |
| tt | 0.82 pA | 0.17 pA |
| ss | 0.14 pA | 0.015 pA |
| ff | 66.5 pA | 6.7 pA |
| sf | 0.18 pA | 0.60 pA |
| fs | 5.3 pA | 0.049 pA |

These are read from the devices on the schematic (benches/bias_internals.sp), which extraction renumbers, with gmin at 1e-15 S as in the sign-off configuration. At ngspice's default of 1e-12 S the stack reads 6 pA to 12 pA, nearly all of it gmin. Each stage is two units in parallel, so the stack carries twice the 33 pA of the plan's single devices at ff. The pull-down can sink several nA, so the mirrored branch wins at every corner, and the static draw of the start-up is under 0.1 nA.

benches/bias_startup.sp ramps two copies of the cell from 0 V, one in 10 us and one in 10 ms, and reads the comparator bias 3 ms after each ramp. Without the injector the core stays off after both ramps at tt and at ss, and the ratio of two dead currents still read 0.93 at ss in a schematic run. The ratio alone therefore cannot catch a missing start-up, so the bench also prints the bias after the fast ramp, which must be at least 1 nA (tests/test_bias.py plants this case). The fast ramp has a time point every 2 us. With 10 us steps a review run on the template at fs, 0 C, 1.71 V settled on a solution with the resistor's top far outside the rails, because the card's voltage term lets R collapse, and ngspice printed no error. The bench therefore also prints the highest voltage on the resistor's top over both ramps, which must stay under 500 mV (57 mV to 77 mV when the core runs).

## Reference

In weak inversion with both bulks on vss, the textbook result is I_ref = UT ln K / R. With R = 48 x 95.7 kOhm = 4.59 MOhm (the card's own equation for a 0.35 um segment, heads included) this gives 7.8 nA at tt. The simulation reads 10.33 nA, so M2's source sits about 1.3 times higher than UT ln 4 = 35.8 mV. A review run on single devices at tt split the factor into 1.18 from the slope factor (1.52) over the body-effect factor (1.26), about 0.10 from DIBL in M2, whose drain sits at 1.07 V against 0.43 V on M1, and 0.02 from the pfet mirror's unequal drain voltages. The DIBL part makes the reference depend on the supply by about 2.2% between 1.71 V and 1.89 V. The resistor was therefore sized by simulation. tests/test_bias.py holds the simulated reference between the textbook value and twice it.

ngspice applies no temperature coefficient to the resistor body, so the figures are also given with the card's tc1 and tc2 applied. They come from a second simulation with each segment's length scaled by the card's factor (0.8705 at ff, 85 C, low sheet; 1.0672 at ss, 0 C, high sheet; 0.9951 at 27 C). That simulation agrees with the reference scaled by hand (16.65 nA at ff, 7.62 nA at ss) within 0.3%. The worse of the two leak figures is the one held against the 65 pA floor.

| corner | I_ref | I_ref, card tc | ibias | ibias, card tc | leak | leak, card tc | supply current |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 10.33 nA | 10.38 nA | 2.57 nA | 2.58 nA | 115.7 pA | 116.2 pA | 30.7 nA |
| ss | 8.13 nA | 7.61 nA | 2.02 nA | 1.89 nA | 89.2 pA | 84.0 pA | 24.1 nA |
| ff | 14.49 nA | 16.70 nA | 3.61 nA | 4.16 nA | 150.0 pA | 171.4 pA | 43.3 nA |
| sf | 10.31 nA | 10.36 nA | 2.56 nA | 2.58 nA | 155.6 pA | 156.3 pA | 30.7 nA |
| fs | 10.36 nA | 10.41 nA | 2.58 nA | 2.59 nA | 85.8 pA | 86.2 pA | 30.8 nA |

These are schematic figures (the template with benches/bias.sp and benches/bias_internals.sp and the device layer's corner header). The lowest leak is 84.0 pA at ss with the card's coefficient, above the 65 pA floor. The supply current counts both core branches and the four outputs. With the card's coefficient it is 49.8 nA at ff. tests/test_bias.py runs these benches at all five corners and fails on a leak under 65 pA in either figure.

The comparator was sized for 2.5 nA into ibias. It gets 1.89 nA at ss and 4.16 nA at ff with the card's coefficient. Its sized netlist, with benches/comparator.sp fed 1.98 nA at ss and 4.21 nA at ff, reads a nominal offset of 0.35 mV and 0.45 mV, the same as at 2.5 nA (schematic).

## Layout

Thirteen transistor groups and the resistor are drawn by the layout generator in two tiers: the nfet groups (diode, multiplier in two rows, pull-down, leak diode, injector) and the resistor below, and the pfet groups (the mirror ABBA over BAAB, the two output pairs ABBA, the four stack stages) above. Each group sits in its own rings. The resistor's segments stand two tracks apart in one urpm marker inside a p ring, joined in series in met1, with its ends on rs and vss. The sized netlist lists all 76 transistor units and dummies and the 48 segments.

![beta_bias layout, written by make views](beta_bias.png)

The cell is 3833.0 um2 (110.72 um x 34.62 um), against about 1050 um2 that the plan budgets for the resistor array and the bias devices. The resistor array alone is about 46 um x 21 um, and the nfet groups beside it are half as tall, so the lower tier leaves a large empty area, and every group's own rings add the rest. With the mirror synapse and the comparator, the drawn cells already exceed the neuron's 3000 um2, so the neuron's area row stays open (design review, B4).

## Sign-off

The bias is in the sign-off configuration with five rows of our own, beside the specification's: the leak through the neuron-sized leak device (at least 65 pA), the comparator bias (1.5 nA to 4.5 nA, the range over which the comparator's offset was simulated), the start-up ratio (0.9 to 1.1), the bias after the fast ramp (at least 1 nA) and the resistor's top during start-up (under 500 mV). After extraction, `signoff run signoff/lif_neuron.toml` gave the bias figures below, and `signoff sim signoff/lif_neuron.toml bias_startup` the start-up figures with the bench as it now stands:

| corner | ibias | leak | supply current | after 10 us ramp | after 10 ms ramp | ratio |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 2.570 nA | 115.6 pA | 30.7 nA | 2.614 nA | 2.613 nA | 0.9998 |
| ss | 2.011 nA | 88.6 pA | 24.0 nA | 2.066 nA | 2.064 nA | 0.9995 |
| ff | 3.639 nA | 150.6 pA | 43.6 nA | 3.671 nA | 3.671 nA | 1.0000 |
| sf | 2.561 nA | 155.5 pA | 30.7 nA | 2.604 nA | 2.604 nA | 0.9999 |
| fs | 2.580 nA | 85.7 pA | 30.8 nA | 2.625 nA | 2.623 nA | 0.9990 |

The extracted figures lie within 1% of the schematic ones. Sign-off simulates without the card's temperature coefficient, so the leak row after extraction is the simulated figure. The card's figure, 84.0 pA at ss on the schematic, is held by tests/test_bias.py, and it is the lower of the two.

## Corner crossings

The bias and start-up benches were run once at each of three crossings on the extracted netlist, with `signoff sim signoff/lif_neuron.toml bias bias_startup --corner C --at vdd=V --at temp=T`. The first is the specification's own ss corner. Every row of ours held, so none became a new row. The start-up figures here come from the bench before the 2 us time points were added.

| process, supply, temperature | ibias | leak | supply current | start-up ratio | after 10 us ramp |
| --- | --- | --- | --- | --- | --- |
| ss, 1.71 V, 0 C | 2.011 nA | 88.6 pA | 24.0 nA | 0.9996 | 2.065 nA |
| ff, 1.71 V, 85 C | 3.559 nA | 147.4 pA | 42.7 nA | 1.0003 | 3.589 nA |
| ff, 1.89 V, 0 C | 2.792 nA | 167.6 pA | 33.4 nA | 0.9990 | 2.824 nA |

## Known weaknesses

The fresh review of this note found four more cases, none of which fails a row of ours at the five corners. They are listed in signoff/pending for the neuron.

- The timer current is 2.55 nA at tt and 3.60 nA at ff (4.14 nA with the card's coefficient, up to 5.07 nA over 40 mismatch seeds), so a timer sized for 13 us at tt, as the plan says, would run 6.5 us to 9.2 us at ff, under the 10 us minimum.
- The leak diode (W 2.3 um, L 2 um) and the leak device (W 0.42 um, L 10 um) shift apart at the skewed corners: the leak is 61e-3 of the comparator bias at sf and 33e-3 at fs, against 45e-3 at tt. At fs, 0 C, 1.71 V on the high sheet with the card's coefficient it is 70.1 pA, and 21 of 80 mismatch samples there fell under 65 pA (lowest 55.5 pA). A diode of 22 units of the leak device's own geometry held the ratio at 44.8e-3 to 45.4e-3 at every corner in the review's run.
- With mismatch at ff, 13 of 40 seeds put the comparator bias over 4.5 nA (highest 5.26 nA), the reference having a sigma of about 10.6%.
- After a power cycle (the supply at 0 V for 1 ms), the stack's inner node is left near -1 V and the core starts 1.4 ms after a 10 ms ramp ends at sf, 0 C, 1.71 V, still inside the 3 ms that the bench waits.
