# Synapse size study

The mirror synapse (cell mirror_synapse) is one row of six pfet_01v8 units, D A B B A D, with two units a side. At W = 1.5 um and L = 10 um the row is 67.45 um wide, and in a neuron packed in rows that width set the width of the neuron. Two shorter units were tried in the same floorplan, with only w_mirror and l_mirror changed:

| size | W | L | gate area a side | width | height | area |
| --- | --- | --- | --- | --- | --- | --- |
| present | 1.5 um | 10.0 um | 30 um2 | 67.45 um | 5.50 um | 371.0 um2 |
| (a) | 2.0 um | 5.0 um | 20 um2 | 37.09 um | 5.96 um | 221.1 um2 |
| (b) | 1.5 um | 7.0 um | 21 um2 | 48.13 um | 5.50 um | 264.7 um2 |

Both candidates pass `make check-layout` and signoff's DRC and LVS. For scale, the bias cell is 47.41 um wide, so (a) would leave the bias as the widest cell, while (b) is still 0.72 um wider than the bias.

## Results

Mismatch is sigma/mean at tt with signoff's fixed seeds. Both mismatch rows have a limit of 5%, and the 0.2 nA row is a stretch row. The hand figure is sigma(dVT) / (n UT), worked as in the mirror note (design note Mirror synapse, Mismatch), with n UT measured at each size (see below). All neuron figures are on the neuron's schematic, with the synapse's sized netlist.

### Present size, W 1.5 um, L 10 um

| synapse mismatch | 1 nA | 0.2 nA |
| --- | --- | --- |
| hand | 2.74% | 3.26% |
| 30 samples, extracted (the sign-off figure) | 3.06% | 3.64% |
| 30 samples, schematic | 1.77% | 2.10% |
| 300 samples, extracted | 2.80% | 3.32% |
| 300 samples, schematic | 2.77% | 3.29% |

| figure | tt | ss | ff | sf | fs |
| --- | --- | --- | --- | --- | --- |
| synapse output at 1 nA, extracted | 1.0082 nA | 1.0065 nA | 1.0093 nA | 1.0076 nA | 1.0088 nA |
| synapse output at 1 nA, schematic | 1.0082 nA | 1.0065 nA | 1.0096 nA | 1.0076 nA | 1.0088 nA |
| synapse output at 0.2 nA, extracted | 0.20194 nA | 0.20162 nA | 0.20186 nA | 0.20181 nA | 0.20207 nA |
| synapse output at 0.2 nA, schematic | 0.20192 nA | 0.20160 nA | 0.20217 nA | 0.20179 nA | 0.20205 nA |
| neuron rate at 1 nA, nominal | 1051.1 Hz | 863.1 Hz | 1395.9 Hz | 1145.9 Hz | 973.7 Hz |
| membrane noise (limit 1 mV) | 0.0755 mV | 0.0790 mV | 0.0763 mV | 0.0753 mV | 0.0756 mV |
| firing rate spread, 30 samples (limit 0.10) | 0.0273 | not run | not run | not run | not run |

### Candidate (a), W 2.0 um, L 5.0 um

| synapse mismatch | 1 nA | 0.2 nA |
| --- | --- | --- |
| hand | 3.76% | 4.47% |
| 30 samples, extracted (the sign-off figure) | 4.66% | 5.55% (misses) |
| 30 samples, schematic | 2.43% | 2.88% |
| 300 samples, extracted | 4.06% | 4.84% |
| 300 samples, schematic | 3.81% | 4.54% |

| figure | tt | ss | ff | sf | fs |
| --- | --- | --- | --- | --- | --- |
| synapse output at 1 nA, extracted | 1.0097 nA | 1.0078 nA | 1.0111 nA | 1.0090 nA | 1.0104 nA |
| synapse output at 1 nA, schematic | 1.0097 nA | 1.0078 nA | 1.0114 nA | 1.0090 nA | 1.0104 nA |
| synapse output at 0.2 nA, extracted | 0.20222 nA | 0.20186 nA | 0.20226 nA | 0.20207 nA | 0.20236 nA |
| synapse output at 0.2 nA, schematic | 0.20220 nA | 0.20184 nA | 0.20254 nA | 0.20205 nA | 0.20234 nA |
| neuron rate at 1 nA, nominal | 1052.6 Hz | 864.5 Hz | 1398.6 Hz | 1146.7 Hz | 975.0 Hz |
| membrane noise (limit 1 mV) | 0.0773 mV | 0.0816 mV | 0.0772 mV | 0.0771 mV | 0.0774 mV |
| firing rate spread, 30 samples (limit 0.10) | 0.0332 | not run | not run | not run | not run |

### Candidate (b), W 1.5 um, L 7.0 um

| synapse mismatch | 1 nA | 0.2 nA |
| --- | --- | --- |
| hand | 3.39% | 4.07% |
| 30 samples, extracted (the sign-off figure) | 4.20% | 5.03% (misses) |
| 30 samples, schematic | 2.19% | 2.62% |
| 300 samples, extracted | 3.66% | 4.39% |
| 300 samples, schematic | 3.43% | 4.11% |

| figure | tt | ss | ff | sf | fs |
| --- | --- | --- | --- | --- | --- |
| synapse output at 1 nA, extracted | 1.0095 nA | 1.0076 nA | 1.0108 nA | 1.0088 nA | 1.0102 nA |
| synapse output at 1 nA, schematic | 1.0095 nA | 1.0076 nA | 1.0110 nA | 1.0088 nA | 1.0102 nA |
| synapse output at 0.2 nA, extracted | 0.20221 nA | 0.20186 nA | 0.20228 nA | 0.20207 nA | 0.20236 nA |
| synapse output at 0.2 nA, schematic | 0.20219 nA | 0.20184 nA | 0.20247 nA | 0.20205 nA | 0.20234 nA |
| neuron rate at 1 nA, nominal | 1053.6 Hz | 864.7 Hz | 1398.4 Hz | 1147.3 Hz | 974.0 Hz |
| membrane noise (limit 1 mV) | 0.0765 mV | 0.0802 mV | 0.0768 mV | 0.0762 mV | 0.0765 mV |
| firing rate spread, 30 samples (limit 0.10) | 0.0310 | not run | not run | not run | not run |

## Why (a) loses more than its area

The kit's only mismatch term for pfet_01v8 is the threshold, 5.856 mV um / sqrt(WL) per instance, so a side's area alone sets sigma(dVT). The current error is sigma(dVT) over n UT, though, and n UT depends on how deep in weak inversion the side runs. The wider, shorter unit of (a) has W/L = 0.4 against 0.15 now, so at 1 nA it sits deeper in weak inversion and its gm/ID is 12% higher. That comes on top of the 22% that its smaller gate area costs. Unit (b) changes W/L less, and its gm/ID is only 3.6% higher.

| size | sigma(dVT) | n UT at 1 nA | n UT at 0.2 nA |
| --- | --- | --- | --- |
| present | 1.512 mV | 55.18 mV | 46.44 mV |
| (a) | 1.852 mV | 49.27 mV | 41.42 mV |
| (b) | 1.807 mV | 53.25 mV | 44.42 mV |

n UT was measured as in the mirror note, on two units in parallel, diode-connected, at tt and 27 C with gmin = 1e-15 S, stepping the current from I exp(-0.1) to I exp(+0.1) in a batch ngspice deck on the kit's tt models. The hand figures of the tables follow from this table.

On the schematic the devices keep their names and order at every size, so every size sees the same draws. The ratios between sizes therefore agree with the hand figures: (a) over the present size is 1.372 over 30 samples and 1.376 over 300, against 1.372 by hand. After extraction the devices are renumbered, and a 30-sample figure moves with the devices on which the draws land (design note Mirror synapse, Sign-off figures). The extracted order of (a) and (b) is the same, and the present layout's differs. Both candidates' extracted 30-sample draws happen to fall about 15% above their 300-sample figures, while the present layout's fall 9% above. The sign-off figure is the extracted 30-sample one, and it stays put until the extraction renumbers the devices again.

## Choice

Candidate (b) is the better choice. Its 1 nA mismatch is 3.39% by hand and 3.43% over 300 schematic samples, near the 3.4% expected of about 20 um2 a side, and its sign-off figure of 4.20% leaves 16% of the 5% limit. It saves 19.32 um of width and 106.3 um2 of area. Candidate (a) saves 30.36 um and 149.9 um2, but its sign-off figure of 4.66% leaves only 7% of the limit, and its hand figure of 3.76% is above the 3.5% that rows judged over 30 samples aim for (design note Mirror synapse, Result).

Both candidates miss the 0.2 nA stretch row on the sign-off draws (5.03% and 5.55%), where the present size gives 3.64%. The stretch row gates nothing, but it will show as missed. In the neuron both candidates are far inside the spread and noise limits, and the nominal rates move by 0.3% at most.

With (b) the synapse is still 0.72 um wider than the bias. The generator rounds each gate pitch up to whole 0.46 um tracks, and W = 1.5 um with L = 6.6 um drew at 45.37 um by 5.50 um (249.5 um2), one track a gate less than L = 6.7 um and L = 7.0 um. That size was drawn only, with no simulation.

## Runs

For each size, w_mirror and l_mirror were set, and the following were run, every simulation under `taskset -c 6,7`. X is base, a or b.

```
make gds rebuilt-netlists netlists
signoff sim signoff/lif_neuron.toml synapse --samples 30 -j 2 --out build/syn-X
signoff sim signoff/lif_neuron.toml synapse --samples 0 --corner tt,ss,ff,sf,fs -j 2 --out build/syn-X-corners
signoff sim signoff/lif_neuron.toml synapse --samples 30 --schematic -j 2 --out build/syn-X-sch
signoff sim signoff/lif_neuron.toml synapse --samples 0 --corner tt,ss,ff,sf,fs --schematic -j 2 --out build/syn-X-sch-corners
signoff sim signoff/lif_neuron.toml synapse --samples 300 -j 2 --out build/syn-X-300
signoff sim signoff/lif_neuron.toml synapse --samples 300 --schematic -j 2 --out build/syn-X-sch-300
signoff sim signoff/lif_neuron.toml firing noise --schematic --corner tt,ss,ff,sf,fs --samples 0 -j 2 --out build/neuron-X-corners
signoff sim signoff/lif_neuron.toml firing noise --schematic --corner tt --samples 30 -j 2 --out build/neuron-X
```

For (a) and (b) only, `make check-layout` and `signoff run signoff/lif_neuron.toml --only drc,lvs --out build/drc-X` were run. Not run with the candidates: the firing spread at ss, ff, sf and fs (the neuron note gives it at every corner, with its worst at ff), the start-up, recovery, power and neuron_parts benches, the corner crossings and a whole sign-off run. The study was run before the neuron was drawn, so none of its rows was run after extraction.

## Outcome

The neuron was then drawn with the grid packer, which is not held to the synapse's width (design note Leaky integrate-and-fire neuron, Layout). With the present synapse it is 2990.7 um2 at a packing width of 66 um, and with (a) 2917.4 um2 at the same width, from `ellnoisesizer gds lif_neuron` on a copy of the cells with (a)'s sizes. The present size meets the area limit and keeps its mismatch margin, and neither candidate keeps the 0.2 nA stretch row under 5% on the sign-off draws, so the synapse stays at W = 1.5 um, L = 10 um.
