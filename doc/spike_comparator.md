# Spike comparator

The spike comparator (cell spike_comparator) compares the membrane at inp with the threshold at inn, near 0.8 V, and drives out to vdd when inp is above inn. It has three stages. The first is a 5-transistor OTA with an nfet_01v8 input pair and a pfet_01v8 mirror load. The second is a pfet common-source gain stage with an nfet current sink, and the third is an inverter that gives the full swing. The bias cell sources the bias current into ibias, where an nfet diode takes it, and nfet mirrors from that diode set the tail at twice the bias and the sink at once the bias. With 2.5 nA into ibias the tail runs at 5 nA.

| port | direction | function |
| --- | --- | --- |
| vdd | supply | 1.8 V, the load, the gain stage, the inverter's pfet, every n-well and n+ ring |
| vss | supply | ground, the nfet sources and every p+ ring |
| inp | input | non-inverting input (the membrane) |
| inn | input | inverting input (the threshold) |
| ibias | input | bias current, 2.5 nA sourced into the diode |
| out | output | rail to rail, high when inp is above inn |

| group | device | units | W, L (um) | drain, gate | function |
| --- | --- | --- | --- | --- | --- |
| input | nfet_01v8 | A 4, B 4, 4 dummies | 2, 1 | mirror, inp (A); stage1, inn (B) | input pair, source on tail |
| load | pfet_01v8 | A 4, B 4, 4 dummies | 2, 2 | mirror, mirror (A); stage1, mirror (B) | mirror load |
| gain | pfet_01v8 | 4, 2 dummies | 1, 1 | stage2, stage1 | gain stage |
| bias | nfet_01v8 | A 2, B 2, 2 dummies | 0.5, 1 | ibias, ibias (A); stage2, ibias (B) | bias diode and sink |
| tail | nfet_01v8 | 4, 2 dummies | 0.5, 1 | tail, ibias | tail |
| inverter_p | pfet_01v8 | 2, 2 dummies | 0.84, 0.5 | out, stage2 | inverter |
| inverter_n | nfet_01v8 | 2, 2 dummies | 0.42, 0.5 | out, stage2 | inverter |

Every dummy has its gate and outer strip on its group's rail (vss for the nfets, vdd for the pfets) and shares a drain with its neighbour, so the sized netlist lists all 18 of them. Every pfet has L of at least 0.5 um.

## Operation

When inp rises above inn, the input device A takes more of the tail current than B. The load copies A's current onto stage1, so stage1 rises, the gain stage turns off, the sink pulls stage2 low, and the inverter drives out high. The first stage has a gain of about 140, so the gain stage must trip within a few tens of millivolts of the level where stage1 sits at balance. That level is the voltage on the load's diode (net mirror).

The gain stage is built to trip exactly there. It has the same W/L as one load device (four units of 1/1 against four of 2/2) and carries the sink current, 2.5 nA, which is what each load device carries at balance. Its source-gate voltage at the trip point is therefore the load's own, and it follows the load over process, supply and temperature. This is the textbook condition for a two-stage amplifier without systematic offset: the gain stage's W/L over the load's equals twice the sink's W/L over the tail's (1 = 2 x 2/4). What is left comes from the shorter gain-stage units (L = 1 um against 2 um) and from DIBL, and the input sees it divided by the first-stage gain. In a first trial with a plain inverter as the second stage, whose threshold does not follow the load, the nominal offset was -4.35 mV at ff (design review, second round).

We chose the gain stage's units at W = 1 um and L = 1 um rather than the load's 2/2 to keep the capacitance on stage1 small. With the load's units the schematic took 41.5 us to respond to the 1 mV/us ramp at tt, and with 1/1 units 23.9 us (both with the ramp from 0.7 V), while the nominal offset rose from 0.05 mV to 0.35 mV.

## Sizing by hand

The mismatch figures come from the committed Pelgrom fits (models/devices/pelgrom.toml, 200 seeds, described in doc/devices.md). The fit gives the difference of a pair as A_VT (1 + a_L / L)(1 + a_W / W) / sqrt(WL) with W and L of one unit and WL of one device.

| device | A_VT (mV um) | a_L (um) | a_W (um) | A_beta (% um) |
| --- | --- | --- | --- | --- |
| nfet_01v8 | 4.606 | 0.068 | 0.305 | 0.038 |
| pfet_01v8 | 8.263 | -0.010 | -0.003 | 0.087 |

Input pair, four units of W = 2 um, L = 1 um a device (WL = 8 um2):

sigma_in = 4.606 mV um x (1 + 0.068/1)(1 + 0.305/2) / sqrt(8 um2) = 4.606 x 1.068 x 1.153 / 2.828 = 2.005 mV

Load pair, four units of W = 2 um, L = 2 um a device (WL = 16 um2):

sigma_load = 8.263 mV um x (1 - 0.010/2)(1 - 0.003/2) / sqrt(16 um2) = 2.052 mV

The load's error is a current error, which the input pair must cancel, so it is referred to the input by gm_load / gm_in. Both pairs carry 2.5 nA a device in weak inversion, where gm = I / (n UT), so the ratio is n_in / n_load. The committed EKV fits at tt (models/devices/nfet_01v8.toml and pfet_01v8.toml, dc.tt, taken halfway between the grid's W = 1 um and 4 um) give n_in = 1.387 at L = 1 um and n_load = 1.650 at L = 2 um, a ratio of 0.841.

sigma = sqrt(2.005^2 + (0.841 x 2.052)^2) = sqrt(4.020 + 2.978) = 2.645 mV

The current-factor terms add n UT A_beta / sqrt(WL), which is 0.005 mV for the input pair and 0.008 mV for the load, so they are left out. The predicted 2.645 mV is inside the sizing target of 3.5 mV, which is the specification's 5 mV less the 30% margin of a row judged over 30 samples. The plan's working sizes (input WL = 8 um2 and load WL = 16 um2 a device) are kept. Two rows of ABBA need four units a device.

### Nominal offset

The nominal offset is the trip-point difference over the first-stage gain. The trip-point difference is V(stage1) - V(mirror) at the point where out crosses vdd/2, which is VSG(load) - VSG(gain stage) at the same current. In weak inversion VSG = VT0 - DIBL x VDS + n UT ln(I / Ispec), with VT0, n, DIBL and Ispec from the committed EKV fits. The gain stage's unit (W = 1 um, L = 1 um) is on the grid and carries 0.625 nA at VDS = vdd/2. The load unit (W = 2 um, L = 2 um) is taken halfway between W = 1 um and 4 um at L = 2 um and carries 0.625 nA at VDS = VSG, about 0.71 V. At tt this gives

VSG(gain) = 0.898 V - 0.0050 x 0.9 V + 1.642 x 25.86 mV x ln(0.625 nA / 141.2 nA) = 0.663 V

VSG(load) = 0.949 V - 0.0030 x 0.71 V + 1.650 x 25.86 mV x ln(0.625 nA / 154.6 nA) = 0.712 V

so stage1 must rise 48.7 mV above the mirror voltage before the gain stage trips, if the sink carries exactly 2.5 nA. It carries more, because it sits at VDS = vdd/2 where its diode sits at 0.39 V. The fits at W = 0.5 um, L = 1 um give exp(DIBL dVDS / (n UT)) (1 + lambda VDS) / (1 + lambda VDS_diode) = 1.165 at tt, so the gain stage must carry 2.91 nA, which adds n UT ln 1.165 = 6.5 mV. The first-stage gain is gm / (gds_in + gds_load) with gds / I = DIBL / (n UT) + lambda / (1 + lambda VDS) from the same fits, which gives 0.244 /V for the input device and 0.046 /V for the load, and a gain of 27.9 / 0.290 = 96.1. The hand calculation therefore predicts 55.2 mV / 96.1 = +0.57 mV, positive because inp must exceed inn to lift stage1 above the mirror voltage.

| corner | trip difference, hand | trip difference, simulated | gain, hand | gain, swept | gain, gm/gds at the .op | offset, hand | offset, trip/gain | offset, sweep |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 55.2 mV | 51.6 mV | 96.1 | 140.2 | 140.3 | 0.57 mV | 0.368 mV | 0.365 mV |
| ss | 50.6 mV | 45.9 mV | 88.8 | 135.4 | 135.5 | 0.57 mV | 0.339 mV | 0.335 mV |
| ff | 62.9 mV | 60.6 mV | 117.4 | 138.7 | 139.1 | 0.54 mV | 0.437 mV | 0.435 mV |
| sf | | 43.3 mV | | 136.2 | 136.3 | | 0.318 mV | 0.315 mV |
| fs | | 60.0 mV | | 143.5 | 143.6 | | 0.418 mV | 0.415 mV |

The simulated columns come from benches/comparator_stages.sp on the sized netlist (schematic), which sweeps inp over inn +/- 10 mV in 10 uV steps, reads V(stage1) - V(mirror) where out crosses vdd/2, takes the slope of V(stage1) where it crosses V(mirror), and then takes gm of the input device over the summed gds of input device B and load device B at that point. The two simulated gains agree within 0.3% at every corner, and trip/gain agrees with the offset of the same sweep within 0.005 mV. tests/test_comparator.py holds this at tt, together with gm of the input pair against I / (n UT) with n = 1.38 (73.0 nS against 70.0 nS). The hand trip difference is within 10% of the simulated one at tt, ss and ff. The hand gain is 31% low at tt and 34% low at ss, outside the 25% that the plan asks of the nominal offset's inputs, because the EKV fit's DIBL and lambda are fitted over the whole sweep rather than at the working drain voltage. A review run's .op at tt gave gds / I = 0.183 /V for the input device and 0.021 /V for the load, against 0.244 /V and 0.046 /V from the fits. This miss is listed in signoff/pending (ellnoisesizer:sizing:offset_gain). The hand offset still has its sign and lies within a factor of 1.7 of the simulated one.

## Layout

The input pair and the load are each placed ABBA over BAAB with a dummy at both ends of both rows, so the centroids of A and B coincide in x and in y. `make check-layout` confirms this from the GDS on every CI run. The cell is drawn in two regions: the four nfet groups stand in three packed rows (the input pair with the inverter's nfet, then the bias pair, then the tail) inside one p ring on vss, and the three pfet groups in two rows (the load, then the gain stage with the inverter's pfet) inside one n ring on vdd in one n-well above them. doc/layout.md describes the regions, the packing and the two-row drawing.

![spike_comparator layout, written by make views](spike_comparator.png)

The cell is 477.3 um2 (17.77 um x 26.86 um) in `signoff run signoff/lif_neuron.toml`, against the plan's budget of 420 um2. Drawn in two tiers with each group in its own rings it took 846.4 um2, and in one line 1109.1 um2, so the regions save 44% of the tiered cell. The gates of all 50 units, dummies included, cover 86.5 um2. Of the rest, the packer leaves room beside the bias pair and the tail, which are 9.7 um wide in a region 15.7 um wide, and the channels and the two rings take most of the remainder.

## Sign-off figures

| row | limit | sizing target | schematic, 30 samples | extracted, 30 samples (sign-off) | schematic, 300 samples | extracted, 300 samples |
| --- | --- | --- | --- | --- | --- | --- |
| threshold_offset_sigma | 5 mV | 3.5 mV | 2.348 mV | 2.737 mV | 2.657 mV | 2.422 mV |

| row | limit | sizing target | tt (mV) | ss (mV) | ff (mV) | sf (mV) | fs (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| threshold_offset_nominal, schematic | +/- 5 mV | +/- 4 mV | 0.35 | 0.35 | 0.45 | 0.35 | 0.45 |
| threshold_offset_nominal, extracted | +/- 5 mV | +/- 4 mV | 0.35 | 0.35 | 0.45 | 0.35 | 0.45 |

The bench is benches/comparator.sp. It holds inn at 0.8 V and sweeps inp in two passes. A coarse pass in 2 mV steps from 0.75 V to 0.85 V finds the point where out rises through vdd/2, and a fine pass in 0.1 mV steps over 3 mV either side of that point, clipped to 0.75 V and 0.85 V, reads it again. vos_mv is the fine reading less 0.8 V. The fine window is placed on the grid of a full 0.1 mV sweep from 0.75 V, so the fine pass solves the same points as a full sweep would, and the figure is read to about 0.05 mV. A trip point outside the sweep, or an output that falls instead of rising, leaves the measure undefined and voids the run (tests/test_comparator.py, with a behavioural comparator at +/- 49.9 mV and +/- 50.1 mV).

Note that the meas of ngspice 45 counts a rise in the first step of a sweep but interpolates it over the second step, where it can read far outside the sweep. The coarse pass therefore takes a trip point in its first step (-50 mV to -48 mV) as -49 mV before it places the fine window, and the tests read -49 mV and -48.1 mV through it. The fine pass keeps the flaw for a trip point in the first 0.1 mV step above -50 mV, exactly as the full sweep had it.

Before the two passes, the bench swept the whole range in 0.1 mV steps, and the figures in the tables of this note were read that way. Both versions were run on the extracted comparator with `signoff sim signoff/lif_neuron.toml comparator --samples 30 -j 2` on two cores, the full sweep from a copy of the configuration that names the earlier deck. This runs the five corners without mismatch and the 30 samples at tt, and the two read the same vos_mv in all 35 runs to the printed digits (largest difference 0 mV, sigma 2.737 mV from both). The run took 871 s of CPU with the full sweep and 112 s with the two passes. A single run at tt (`signoff sim signoff/lif_neuron.toml comparator --corner tt --samples 0 -j 1`) took 22.6 s and 4.1 s, extraction included. At ibias_set = 5.3 nA (`--corner tt,ff --at ibias_set=5.3n`) both benches read 0.35 mV at tt and 0.45 mV at ff.

The extracted figures are those of the cell drawn in regions. The hand calculation gives 2.645 mV, within 1% of the schematic's 300-sample figure and 9% above the extracted one. Over 30 samples the sigma is itself uncertain by about 13%, and extraction renumbers the devices, so each instance takes another draw than on the schematic, and a new drawing draws again. The same 30 seeds gave 2.279 mV after extraction in two tiers and 2.688 mV in one line, and the 300 seeds gave 2.625 mV in two tiers. The schematic figures are from `signoff sim signoff/lif_neuron.toml comparator --schematic` with `--samples 300` for the last column. The extracted ones are from `signoff run signoff/lif_neuron.toml` (30 samples and the corners) and `signoff sim signoff/lif_neuron.toml comparator --samples 300`.

## Delay and supply current

benches/comparator_timing.sp ramps inp at 1 mV/us (the membrane at 1 nA on 1 pF) from 0 V, as after a reset, through inn = 0.8 V, and reads the delay from inp crossing inn to out rising through vdd/2. It also reads the current into vdd with inp 50 mV below and above inn. The bias current comes from a separate source and is not in these figures. No row uses this bench, so `signoff run` does not run it. The figures below are from `signoff sim signoff/lif_neuron.toml comparator_timing` on the extracted netlist of the cell drawn in regions.

| corner | delay | vdd current, out low | vdd current, out high |
| --- | --- | --- | --- |
| tt | 34.7 us | 8.27 nA | 5.05 nA |
| ss | 31.5 us | 8.12 nA | 4.89 nA |
| ff | 39.2 us | 8.48 nA | 5.29 nA |
| sf | 32.7 us | 8.41 nA | 5.15 nA |
| fs | 36.6 us | 8.13 nA | 4.95 nA |

With out low, the gain stage is on and holds stage2 at vdd, so the sink sits at VDS = vdd and carries about 3.35 nA beside the 5 nA tail. With out high, the sink has pulled stage2 to ground and the cell draws the tail and the leakage. The neuron's comparator is low for nearly all of a period, so it draws 8.3 nA at tt and 8.5 nA at ff from vdd, and the 2.5 nA into ibias is a branch of the bias cell. The plan's supply budget counts the comparator as its 5 nA tail, so the sink and the ibias branch add about 5.9 nA at tt to it.

The schematic gives 24.0 us at tt. The extracted netlist of the cell drawn in regions adds 12.4 fF of wiring on stage1, 8.9 fF on stage2 and 16.2 fF on mirror (summed from its capacitors), and the drain junctions, which the sized netlist leaves out because it gives no ad, as, pd or ps. A review run found that 5 fF on stage1 adds 2.1 us and 20 fF adds 7.5 us on the schematic, and stage2 behaves alike, so the wiring accounts for most of the 10.7 us. Drawn in two tiers, with 12.6 fF, 12.8 fF and 15.5 fF on those nets, the cell took 36.7 us at tt, 33.3 us at ss and 41.3 us at ff. An earlier version of the bench started the ramp at 0.7 V, and on the tiered cell its delays at the five corners differed by under 0.05 us from a ramp from 0 V. The input pair is off until inp passes about 0.3 V, and by 0.8 V the first stage has long settled.

## Corner crossings

The comparator and timing benches were run once at each of three crossings of process, supply and temperature, on the extracted netlist, with `signoff sim signoff/lif_neuron.toml comparator comparator_timing --corner C --at vdd=V --at temp=T`. Each of these runs also drew the 30 mismatch samples of the sigma row at that supply and temperature. The first crossing is the specification's own ss corner.

| process, supply, temperature | nominal offset | sigma, 30 samples | delay, ramp from 0.7 V | vdd current, out low | vdd current, out high |
| --- | --- | --- | --- | --- | --- |
| ss, 1.71 V, 0 C | 0.35 mV | 2.20 mV | 33.3 us | 8.12 nA | 4.89 nA |
| ff, 1.71 V, 85 C | 0.45 mV | 2.39 mV | 36.6 us | 8.40 nA | 5.29 nA |
| ff, 1.89 V, 0 C | 0.35 mV | 2.20 mV | 37.2 us | 8.29 nA | 5.02 nA |

No crossing misses a row, so none became a row of our configuration. The ss and ff crossings at 0 C gave the same 30 trip points to within 0.1 mV, sample by sample. Each sample draws the same threshold shifts at every corner, and in weak inversion its offset follows those shifts and the ratio of slope factors, which move with temperature far more than with the process corner.

## Bias range

The bias cell gives the comparator 2.01 nA at ss and 3.64 nA at ff, 4.16 nA at ff with the card's temperature coefficient, and up to 5.26 nA over 40 mismatch seeds at ff (design note Beta-multiplier bias). Both benches take their bias current as the deck parameter ibias_set, 2.5 nA by default, so `signoff sim signoff/lif_neuron.toml comparator comparator_timing --corner C --at ibias_set=I` runs them at another current, on the extracted netlist and with the sigma row's 30 samples at that corner and current. The table below was run on the cell as drawn in two tiers, before the regions.

| corner | ibias | nominal offset | sigma, 30 samples | delay | vdd current, out low | vdd current, out high |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 5.3 nA | 0.35 mV | 2.21 mV | 22.4 us | 17.3 nA | 10.5 nA |
| ss | 5.3 nA | 0.35 mV | 2.15 mV | 20.3 us | 17.0 nA | 10.2 nA |
| ff | 5.3 nA | 0.45 mV | 2.33 mV | 25.3 us | 17.7 nA | 11.0 nA |
| sf | 5.3 nA | 0.35 mV | 2.21 mV | 21.0 us | 17.6 nA | 10.8 nA |
| fs | 5.3 nA | 0.45 mV | 2.22 mV | 23.6 us | 17.0 nA | 10.4 nA |
| ff | 4.5 nA | 0.45 mV | 2.34 mV | 28.1 us | 15.1 nA | 9.4 nA |
| ff | 6.0 nA | 0.45 mV | 2.32 mV | 23.3 us | 20.0 nA | 12.4 nA |
| tt | 1.5 nA | 0.35 mV | 2.31 mV | 51.8 us | 5.0 nA | 3.1 nA |
| ss | 1.5 nA | 0.35 mV | 2.24 mV | 47.1 us | 4.9 nA | 3.0 nA |

The offset hardly follows the bias. Both pairs stay in weak inversion up to 6 nA, where the offset is set by the threshold shifts and the ratio of slope factors, and sample by sample the trip points at ff moved by at most 0.2 mV between 2.5 nA and 5.3 nA (0.3 mV at 6.0 nA). No sample at any of these currents lies outside 4.45 mV. The delay falls as the bias rises, more slowly than 1/ibias (0.61 times the 2.5 nA figure at 5.3 nA), so the membrane trips closer to its threshold. A scratch deck on the same extracted netlists showed the output resting low with inp at 0 V, swinging to the rail 50 mV above inn and falling again when inp returns to 0 V at every current. With inp stepped past inn, a full trip of the output inverter takes 8.3 pC at tt and 33.0 pC at ff at 2.5 nA, and 4.0 pC and 15.9 pC at 5.3 nA, since stage2 then passes the inverter's threshold faster. In the neuron the reset ends the comparator's rise at about 1.1 V, so the charge a spike is smaller there (design note Leaky integrate-and-fire neuron, Supply current by hand).

## The half-width fault

tests/faults/comparator_half_width.patch halves the width of every unit of input device A in a copy of the project (a one-line change in the placement, so the netlist and the GDS agree and LVS passes). signoff remakes both views in the copy with `make rebuilt-netlists gds` and runs threshold_offset_nominal, which then reads 23.25, 25.15, 23.15, 18.55 and 27.95 mV at tt, ss, ff, sf and fs, every one outside the 5 mV limit and inside the +/- 50 mV sweep (`signoff run signoff/lif_neuron.toml`). The two-pass bench reads the same five figures in the patched copy (`signoff sim signoff/lif_neuron.toml comparator --samples 0`). About n UT ln 2 = 1.387 x 25.86 mV x 0.693 = 24.9 mV was expected at tt. The same patch is the [[fault]] comparator_half_width_layout, which `make check-layout` catches with its equal-unit rule on the four A units of the input pair (doc/layout.md shows its output). The centroids of that copy still agree, so this rule is the one that sees it in the layout.
