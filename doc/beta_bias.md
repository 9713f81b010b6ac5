# Beta-multiplier bias

The bias cell (cell beta_bias) makes every bias current of the neuron from one reference. It is a subthreshold beta-multiplier: an nfet diode M1 (two units of W = 1 um, L = 2 um) and an nfet M2 four times its size (eight units) share a gate, M2 has the resistor in its source, and a 1:1 pfet mirror (eight units of W = 0.5 um, L = 2 um a side) forces equal currents. The resistor is 39 segments of res_xhigh_po_0p35 with 15.99 um of body each, 623.6 um in all. Four more pfet pairs copy a quarter of the reference each, which gives 2.6 nA at tt for the comparator's ibias, the threshold branch, the timer and the leak. The leak output feeds a diode of six units of W = 0.42 um, L = 10 um, and its gate voltage, leak_gate, sets the neuron's leak, a stack of four such units in series.

| port | direction | function |
| --- | --- | --- |
| vdd | supply | 1.8 V |
| vss | supply | ground, the nfet bulks and the resistor's substrate |
| ibias | output | a quarter of the reference, sourced into the comparator's ibias |
| threshold | output | the same, into the threshold branch |
| timer | output | the same, into the latch timer |
| leak_gate | output | gate voltage for the neuron's leak device |

## Leak gate

The neuron's leak is a stack of four nfet_01v8 units of W = 0.42 um, L = 10 um in series from the membrane to vss, all gated by leak_gate. The diode is six units of the same device in parallel, each with its gate and drain on leak_gate and its source and bulk on vss. The leak ratio is thus taken in two directions, six units up and four units down, and both ends use one unit geometry, so the stack tracks the diode over process, supply and temperature. A diode of wider, shorter units would not track, because a narrow, long nfet moves differently at the skewed corners (design review, B7).

A stack in weak inversion is close to one device of four times the length, but not equal to it. In the kit the stack carries 1.19 to 1.23 times a unit's current over four at the same gate and drain voltage, because the lower units work at a few millivolts of drain voltage where DIBL and the body effect help them. With six diode units the leak is therefore about the leak output over 20 (128.7 pA at tt) and not over 24. The count was settled by the tracking study below, run from a scratch script on copies of the sized netlist with five, six and seven diode units under the stack of four. Five units give 154.4 pA at tt and seven 110.3 pA, and at fs, 0 C, 1.71 V on the high sheet with the card's coefficient, the lowest condition, five give 110.7 pA, six 92.2 pA and seven 79.0 pA. Six keeps the leak near the earlier 116 pA at tt, so the net charging current and the rate move by 1% to 2%, and leaves about 40% above the 65 pA floor at the lowest condition before mismatch. The bias bench (benches/bias.sp) holds the same stack with its drain at 0.2 V, the membrane at rest, and its current is the leak figure of the bias_leak_floor row. tests/test_bias.py checks that the bench's stack is the neuron's (count, device and size), and that a copy of the bench with five units reads 0.81 times the leak of four, while a single unit on the same diode reads more than three times the stack's current. A bench that still measured one unit (about 423 pA at tt) would pass a stack that had fallen under 65 pA.

The table is from `make leak` (`python -m ellnoisesizer.leak tracking`), which simulates the sized bias netlist with the neuron's stack read from its template, at the five corners and three crossings, with the stack's drain at 0.2 V and at 0.8 V. The card columns scale every resistor segment's length by the card's temperature coefficient, which ngspice does not apply to the body (design review, F5). The stack's diffusions carry no junction here, as in the schematic netlists.

| condition | ibias | leak at 0.2 V | leak at 0.8 V | leak / ibias at 0.2 V | at 0.8 V | ibias, card tc | leak at 0.2 V, card tc |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 1.8 V, 27 C | 2.571 nA | 128.7 pA | 130.6 pA | 50.0e-3 | 50.8e-3 | 2.584 nA | 129.3 pA |
| ss, 1.71 V, 0 C | 2.021 nA | 100.0 pA | 101.8 pA | 49.5e-3 | 50.4e-3 | 1.891 nA | 93.6 pA |
| ff, 1.89 V, 85 C | 3.617 nA | 184.7 pA | 187.0 pA | 51.1e-3 | 51.7e-3 | 4.167 nA | 212.7 pA |
| sf, 1.8 V, 27 C | 2.563 nA | 128.8 pA | 130.8 pA | 50.3e-3 | 51.0e-3 | 2.576 nA | 129.5 pA |
| fs, 1.8 V, 27 C | 2.581 nA | 128.6 pA | 130.5 pA | 49.8e-3 | 50.6e-3 | 2.594 nA | 129.2 pA |
| fs, 1.71 V, 0 C | 2.318 nA | 113.8 pA | 115.6 pA | 49.1e-3 | 49.9e-3 | 2.176 nA | 106.8 pA |
| fs, 1.71 V, 0 C, high sheet | 2.009 nA | 98.6 pA | 100.1 pA | 49.1e-3 | 49.8e-3 | 1.880 nA | 92.2 pA |
| ff, 1.71 V, 85 C | 3.538 nA | 180.7 pA | 182.9 pA | 51.1e-3 | 51.7e-3 | 4.075 nA | 208.1 pA |

The leak stays between 49.1e-3 and 51.7e-3 of the comparator bias, a spread of 5% over every condition and both drain voltages, against 44.7e-3 to 45.4e-3 for the earlier single unit on a 22-unit diode. The lowest leak is 92.2 pA, at fs, 0 C, 1.71 V on the high sheet with the card's coefficient. Between 0.2 V and 0.8 V on the drain the leak rises by 1.2% to 1.8%, so the stack is saturated over the membrane's working range. signoff's own run of the bias bench (`signoff sim signoff/lif_neuron.toml bias --schematic`) gives the same leak within 0.7% at every corner (128.7 pA at tt, 99.6 pA at ss, 185.9 pA at ff), the small difference coming from its own corner header.

In the drawn neuron the stack's inner nodes are shared diffusion strips, whose junctions leak to the substrate. The study gives each strip the diffusion that Magic extracts from the bias's diode rows (0.2436 um2 and 2 um of perimeter a strip). At ff, 85 C the three inner strips then sink 0.57 pA into the substrate, 0.3% of the 184.7 pA leak. The leak seen at the membrane rises by 0.29 pA and the current out of the stack's source falls by 0.24 pA, because the inner nodes sit 10 mV to 45 mV above vss, where the lower units carry a little less. The top strip's own junction adds 0.48 pA at the membrane. As a check, single units with the same diffusion held at the inner nodes' voltages (45.4 mV, 23.9 mV and 10.2 mV) sink 0.56 pA together. At tt and at the cold corners the junctions take under 0.02 pA.

### Mismatch

`make leak` also runs 80 samples with the kit's mismatch (seeds 1 to 80) at fs, 0 C, 1.71 V on the high sheet with the card's coefficient, where the nominal leak is lowest (92.2 pA). No sample falls under 65 pA. The lowest is 70.8 pA and the highest 111.2 pA, and the leak's sigma is 10.1% of its mean. Most of that comes from the reference and from the pfet output that feeds the diode. The leak over the diode's own current, which holds only the nfet units, has a sigma of 4.21%.

By hand, a pair of units differs by 3.909 mV in the committed Pelgrom fit of nfet_01v8, so one unit has 2.764 mV. The diode averages six units and the stack four, so the ratio's sigma is 2.764 mV x sqrt(1/6 + 1/4) times the stack's gm/ID. The same study reads gm/ID as 26.07 /V (n UT = 38.4 mV) from two runs with the stack's gate 1 mV either side of its nominal, which gives 4.65%. The 80 samples read 0.90 of the hand figure.

The study run on the earlier design (one unit on the 22-unit diode, from the committed netlist before this change) gives the earlier nominal of 84.2 pA, puts 1 of 80 samples under 65 pA (lowest 58.5 pA), and gives the ratio a sigma of 7.10% against 7.37% by hand. The earlier note counted 5 samples under 65 pA (lowest 59.2 pA) with a scratch deck whose draws this study does not reproduce. On the nominal sheet, signoff's own draw (`signoff sim signoff/lif_neuron.toml bias --schematic --samples 80 --corner fs --at vdd=1.71 --at temp=0`) now runs from 75.3 pA to 159.2 pA around 113.8 pA, against 65.2 pA to 140.1 pA around 103.7 pA with the earlier diode.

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

benches/bias_startup.sp ramps two copies of the cell from 0 V, one in 10 us and one in 10 ms, and reads the comparator bias 3 ms after each ramp. Without the injector the core stays off after both ramps at tt and at ss, and the ratio of two dead currents still read 0.93 at ss in a schematic run. The ratio alone therefore cannot catch a missing start-up, so the bench also prints the bias after the fast ramp, which must be at least 1 nA (tests/test_bias.py plants this case). The fast ramp has a time point every 2 us. With 10 us steps a review run on the template at fs, 0 C, 1.71 V settled on a solution with the resistor's top far outside the rails, because the card's voltage term lets R collapse, and ngspice printed no error. The bench therefore also prints the highest voltage on the resistor's top over both ramps, which must stay under 500 mV (64.6 mV to 88.1 mV after extraction when the core runs, table below).

## Reference

In weak inversion with both bulks on vss, the textbook result is I_ref = UT ln K / R. With R = 39 x 117.7 kOhm = 4.59 MOhm (the card's own equation for a 0.35 um segment, heads included) this gives 7.8 nA at tt. The simulation reads 10.33 nA, so M2's source sits about 1.3 times higher than UT ln 4 = 35.8 mV. A review run on single devices at tt split the factor into 1.18 from the slope factor (1.52) over the body-effect factor (1.26), about 0.10 from DIBL in M2, whose drain sits at 1.07 V against 0.43 V on M1, and 0.02 from the pfet mirror's unequal drain voltages. Through the DIBL part the reference depends on the supply. Between 1.71 V and 1.89 V the comparator bias after extraction rises by 3.0% at tt, 3.7% at ss and 2.3% at ff (`signoff sim signoff/lif_neuron.toml bias --corner tt,ss,ff --at vdd=1.71,1.89`). The resistor was therefore sized by simulation. tests/test_bias.py holds the simulated reference between the textbook value and twice it.

ngspice applies no temperature coefficient to the resistor body, so the figures are also given with the card's tc1 and tc2 applied. They come from a second simulation with each segment's length scaled by the card's factor (0.8705 at ff, 85 C, low sheet; 1.0672 at ss, 0 C, high sheet; 0.9951 at 27 C). That simulation agrees with the reference scaled by hand (16.65 nA at ff, 7.62 nA at ss) within 0.3%. The worse of the two leak figures is the one held against the 65 pA floor.

| corner | I_ref | I_ref, card tc | ibias | ibias, card tc | leak | leak, card tc | supply current |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 10.33 nA | 10.38 nA | 2.57 nA | 2.58 nA | 128.7 pA | 129.3 pA | 30.7 nA |
| ss | 8.13 nA | 7.61 nA | 2.02 nA | 1.89 nA | 100.0 pA | 93.6 pA | 24.1 nA |
| ff | 14.49 nA | 16.70 nA | 3.61 nA | 4.16 nA | 184.7 pA | 212.7 pA | 43.3 nA |
| sf | 10.31 nA | 10.36 nA | 2.56 nA | 2.58 nA | 128.8 pA | 129.5 pA | 30.7 nA |
| fs | 10.36 nA | 10.41 nA | 2.58 nA | 2.59 nA | 128.6 pA | 129.2 pA | 30.8 nA |

These are schematic figures (the template with benches/bias.sp and benches/bias_internals.sp and the device layer's corner header), with the leak columns from the tracking run above. The lowest leak is 93.6 pA at ss with the card's coefficient, above the 65 pA floor. The supply current counts both core branches and the four outputs. With the card's coefficient it is 49.8 nA at ff. tests/test_bias.py runs these benches at all five corners and fails on a leak under 65 pA in either figure.

The comparator was sized for 2.5 nA into ibias. It gets 1.89 nA at ss and 4.16 nA at ff with the card's coefficient. Its sized netlist, with benches/comparator.sp fed 1.98 nA at ss and 4.21 nA at ff, reads a nominal offset of 0.35 mV and 0.45 mV, the same as at 2.5 nA (schematic).

## Layout

The bias is drawn by the layout generator in two regions. Inside one p ring on vss stand, from the bottom, the resistor, a row with the multiplier (two rows), four units of the leak diode and the injector, and a row with the nfet diode, the pull-down and the other two leak units. Above them one n ring on vdd, in one n-well, holds the mirror (ABBA over BAAB) with the first output pair, and a row with the second output pair and the four stack stages. The resistor's 39 segments stand at 0.83 um in one urpm marker, joined in series in met1, with its ends on rs and vss. The p region is 46 um wide, more than twice the 15 um latch-up reach, so one p+ tap bar runs across it above the resistor.

The leak diode's six units match nothing else in the cell, so they are drawn without dummies (`dummies = false`), with vss on the outer strips of each row. A unit of L = 10 um takes 10.6 um along the row, and six in one row would be 65 um long, half as wide again as the resistor array (about 42 um). The units therefore stand in two groups, leak_1 with four units in two rows of two and leak_2 with two units in one row, each 22.6 um wide, so that they fit beside the multiplier and beside the diode in rows the cell already had. The two groups share every net and size, so the layout check takes them as one pool of six units in three rows.

![beta_bias layout, written by make views](beta_bias.png)

The cell is 1943.6 um2 (36.455 um x 53.315 um) in `signoff run signoff/lif_neuron.toml --only drc,lvs,pex`, where DRC, LVS and extraction of the cell pass. The resistor was 48 segments of 13 um until the neuron was drawn, and is now 39 segments of 15.99 um, so that 24 segments with their heads fit under the neuron's 22 um membrane capacitor (design note Leaky integrate-and-fire neuron, Layout). The card gives the two within 0.02% (95.674 kOhm a segment of 13 um, 117.728 kOhm one of 15.99 um, at tt in a one-line ngspice deck). The rest of this section and the arrangements below were drawn with the 48 segments, at 1960.6 um2 (47.41 um x 41.355 um). With the earlier diode of 22 units in rows of its own it was 3298.8 um2 (47.21 um x 69.875 um). The resistor's row takes 19.4 um of the height, about 920 um2 across the width. The other arrangements below were drawn by the generator from edited copies of the floorplan, with the same units, sizes and nets, and the table gives the area of each drawing.

| arrangement | outline | area |
| --- | --- | --- |
| six leak units in one row | 66.73 um x 38.36 um | 2559.8 um2 |
| leak in a row of four and a row of two, each row alone | 47.21 um x 43.655 um | 2061.0 um2 |
| leak in three groups of two | 47.41 um x 43.655 um | 2069.7 um2 |
| as drawn, leak_1 in two rows of two and leak_2 in one | 47.41 um x 41.355 um | 1960.6 um2 |
| multiplier in one row of eight, leak in a row of four and a row of two | 47.21 um x 41.355 um | 1952.4 um2 |
| as drawn, track pitch 0.45 um | 49.13 um x 45.465 um | 2233.7 um2 |

The packer's own width (46.1 um) gave the least area. Widths given by hand from 45 um to 71 um gave 1960.6 um2 at best, and at 44 um it is 2058 um2. Below 45 um the generator once refused the drawing, because the pin label at the centre of the outer ring fell off the 5 nm grid when the ring was an odd number of nanometres wide. The label is now snapped to the grid (tests/test_packing.py draws the bias at 44 um). The multiplier in one row saves only 8 um2, so it keeps its two rows and its wiring. At track pitches of 0.43 um and 0.44 um the router finds no path for vdd. The pfet rows cannot be packed more tightly, because the mirror's sixteen units need two rows to fit the width, each output pair has too few units for two rows, and the four stack stages have different sources.

With the mirror synapse and the comparator, the drawn cells come to 2808.9 um2, under the neuron's 3000 um2. The neuron's area row stays open until the neuron itself is drawn.

## Sign-off

The bias is in the sign-off configuration with five rows of our own, beside the specification's: the leak through the neuron's leak stack (at least 65 pA), the comparator bias (1.5 nA to 4.5 nA, the range for which the comparator was sized; its offset rows were also run at 1.5 nA at tt and ss, at 5.3 nA at every corner and at 6.0 nA at ff), the start-up ratio (0.9 to 1.1), the bias after the fast ramp (at least 1 nA) and the resistor's top during start-up (under 500 mV). The figures below are from `signoff run signoff/lif_neuron.toml` on the cell drawn at 1943.6 um2 with the resistor in 39 segments, extracted with resistance and capacitance, the bias rows' own benches and netlist. DRC and LVS of the cell are clean in `signoff run signoff/lif_neuron.toml --only drc,lvs,pex`.

| corner | ibias | leak | supply current | after 10 us ramp | after 10 ms ramp | ratio | resistor top |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.571 nA | 128.7 pA | 30.7 nA | 2.613 nA | 2.614 nA | 1.0002 | 69.0 mV |
| ss | 2.011 nA | 99.6 pA | 24.0 nA | 2.062 nA | 2.065 nA | 1.0013 | 62.0 mV |
| ff | 3.640 nA | 185.8 pA | 43.6 nA | 3.672 nA | 3.672 nA | 1.0000 | 78.6 mV |
| sf | 2.562 nA | 128.8 pA | 30.7 nA | 2.605 nA | 2.605 nA | 1.0000 | 60.8 mV |
| fs | 2.580 nA | 128.5 pA | 30.8 nA | 2.623 nA | 2.623 nA | 1.0000 | 73.3 mV |

With 48 segments of 13 um, drawn at 1960.6 um2, `signoff sim signoff/lif_neuron.toml bias bias_startup` gave the same bias and leak within 0.1%, ratios of 0.9927 to 1.0001 and a resistor top of 64.1 mV to 86.1 mV. With the earlier 22-unit diode, drawn at 3298.8 um2, the same runs gave the same bias within 1 pA, a single leak unit of 90.3 pA to 164.3 pA, ratios of 0.9979 to 1.0005, and a resistor top of 64.6 mV to 88.1 mV. In every drawing the peak on the resistor's top comes a few microseconds into the fast ramp, while the supply is still rising, and the core then settles near 47 mV at tt. The row's limit of 500 mV is far above all of them.

The extracted figures lie within 1% of the schematic ones. Sign-off simulates without the card's temperature coefficient, so the leak row after extraction is the simulated figure. The card's figure, 93.6 pA at ss on the schematic, is held by tests/test_bias.py, and it is the lower of the two.

## Corner crossings

The bias and start-up benches were run once at each of three crossings on the extracted netlist, with `signoff sim signoff/lif_neuron.toml bias bias_startup --corner C --at vdd=V --at temp=T`. The first is the specification's own ss corner, whose figures are those of the sign-off table. Every row of ours held, so none became a new row.

| process, supply, temperature | ibias | leak | supply current | start-up ratio | after 10 us ramp |
| --- | --- | --- | --- | --- | --- |
| ss, 1.71 V, 0 C | 2.011 nA | 99.6 pA | 24.0 nA | 0.9927 | 2.080 nA |
| ff, 1.71 V, 85 C | 3.559 nA | 181.7 pA | 42.6 nA | 1.0000 | 3.590 nA |
| ff, 1.89 V, 0 C | 2.792 nA | 137.4 pA | 33.4 nA | 0.9998 | 2.822 nA |

## Known weaknesses

None of the cases below fails a row of ours at the five corners. Those still open are listed in signoff/pending for the neuron.

- The timer current is 2.55 nA at tt and 3.60 nA at ff (4.14 nA with the card's coefficient, up to 5.07 nA over 40 mismatch seeds), so a timer sized for 13 us at tt, as the plan says, would run 6.5 us to 9.2 us at ff, under the 10 us minimum.
- The leak spreads over mismatch mostly with the reference (a sigma of about 10%), which the stack and the diode cannot take out. On the high sheet with the card's coefficient at fs, 0 C, 1.71 V the lowest of 80 samples is 70.8 pA, 9% above the 65 pA floor (Leak gate, Mismatch).
- With mismatch at ff, 13 of 40 seeds put the comparator bias over 4.5 nA (highest 5.26 nA), the reference having a sigma of about 10.6%. The comparator meets both offset rows at 5.3 nA at every corner and at 6.0 nA at ff (design note Spike comparator, Bias range), so this no longer stands open.
- After a power cycle (the supply at 0 V for 1 ms), the stack's inner node is left near -1 V and the core starts 1.4 ms after a 10 ms ramp ends at sf, 0 C, 1.71 V, still inside the 3 ms that the bench waits.
