# Mirror synapse

The mirror synapse (cell mirror_synapse) copies the synaptic input current into the membrane. It is a 1:1 current mirror of sky130_fd_pr__pfet_01v8 devices. The synaptic driver sinks the input current from syn_in, which is the gate and drain of the diode side (A), and the output side (B) sources the copy from syn_out into the membrane. Each side is two units of W = 1.5 um and L = 10 um, which gives WL = 30 um2 per side.

The six units are placed in one row as D A B B A D, so A and B share a centroid. Each end dummy (D) has its gate and source on vdd and shares a drain diffusion with the neighbouring A unit. It is therefore a real PMOS with its drain on syn_in and g = s = b = vdd, and the sized netlist lists both dummies so that LVS matches the layout. The row is placed inside an n+ guard ring in the n-well, tied to vdd, and a p+ ring to vss surrounds it.

| port | direction | function |
| --- | --- | --- |
| vdd | supply | 1.8 V, sources of every unit, the n-well and the n+ ring |
| vss | supply | ground, the p+ ring only |
| syn_in | input | diode node (gates of A and B, drains of A and D), from which the driver sinks the input current |
| syn_out | output | drains of B, which source the copy into the membrane |

At tt and 27 C, with syn_out held at 0.45 V, the sized netlist gives 1.0082 nA out for 1 nA in and 0.2019 nA for 0.2 nA in, with syn_in at 1.015 V and 1.098 V. The copy is about 0.8% high because the output side sees a larger source-drain voltage (1.35 V) than the diode (0.70 V to 0.79 V). The dummies are off (VSG = 0). One dummy with its drain at 1.015 V draws 0.011 pA from syn_in at tt, ss and ff alike, of which its channel carries under 1e-16 A; the rest is the junction and the gmin of 1e-15 S that the sign-off configuration sets. At ngspice's default gmin of 1e-12 S the same dummy read 0.80 pA at tt and 0.89 pA at ff, nearly all of it gmin, which is why the configuration lowers it (a single-device `.op` at each corner, made with the device layer's corner header).

## Mismatch

### The kit's threshold mismatch

Under tt_mm the kit varies the threshold of pfet_01v8 through delvto in the subcircuit sky130_fd_pr__pfet_01v8, in `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice`:

```
delvto = (sw_vth0_sky130_fd_pr__pfet_01v8 + sw_vth0_sky130_fd_pr__pfet_01v8_mc)
         * (0.0230*8/l + 0.9770) * (0.028*7/w + 0.972) * (0.0005*56/(w*l) + 0.9995)
       + sw_mm_vth0_sky130_fd_pr__pfet_01v8 * mismatch_factor * MC_MM_SWITCH
         * AGAUSS(0, 1.0, 1) / sqrt(l*w*mult)
```

| name | value | set in |
| --- | --- | --- |
| sw_mm_vth0_sky130_fd_pr__pfet_01v8 | 5.856e-03 (V um) | `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice` |
| mismatch_factor | 1 | section tt_mm of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` |
| MC_MM_SWITCH | 1 | section tt_mm, as above |
| MC_PR_SWITCH | 0 (no process draw) | section tt_mm, as above |
| sw_vth0_sky130_fd_pr__pfet_01v8 | 0.0 at tt | `$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice` |

The model files set `.option scale=1.0u`, so l and w are in um, and one instance has sigma(VT) = 5.856 mV um / sqrt(WL). The geometry factor on the first line scales only the corner shift, which is zero at tt. The mismatch term itself has no geometry factor for this device, so the plain Pelgrom law applies. Every instance takes its own AGAUSS draw. The subcircuit's only other mismatch line, an oxide-thickness term (deltox with sw_mm_tox_lv), is commented out. The kit therefore has no current-factor (beta) mismatch for pfet_01v8, and the calculation below has no beta term.

### Pair sigma

One unit (WL = 15 um2) has sigma(VT) = 5.856 mV um / sqrt(15 um2) = 1.512 mV. A side is two units with independent draws in parallel, and in weak inversion its threshold shift is the mean of the two, so sigma(VT) = 5.856 / sqrt(30) = 1.069 mV per side. The mirror error follows the difference of the two sides, which is sqrt(2) larger:

sigma(dVT) = sqrt(2) x 1.069 mV = 1.512 mV

This is the same as the kit's two-device form, 8.28 mV um / sqrt(30 um2).

### Slope factor

In weak inversion sigma(I)/I = sigma(dVT) / (n UT), and n was taken from ngspice 45 with the tt section at 27 C (UT = kT/q = 25.87 mV). The deck holds the two A units in parallel, diode-connected, with source and bulk at 1.8 V and the current sunk from the diode node. The current was set with `alter` to I exp(-0.1) and I exp(+0.1), with one `.op` at each, so ln(ID) steps by 0.2 and n = dVSG / (0.2 UT).

| input I | VSG at I exp(-0.1) | VSG at I exp(+0.1) | dVSG | n | n UT |
| --- | --- | --- | --- | --- | --- |
| 1 nA | 0.7795 V | 0.7906 V | 11.05 mV | 2.14 | 55.3 mV |
| 0.2 nA | 0.6981 V | 0.7074 V | 9.34 mV | 1.81 | 46.7 mV |

As a check, the same two units with the drain held at 0.45 V and the gate swept by `.dc` in 0.1 mV steps give n = 2.14 at 1 nA and 1.82 at 0.2 nA.

### Result

| specification row | input | sigma(dVT) / (n UT) | predicted sigma/mean | limit |
| --- | --- | --- | --- | --- |
| synapse_mismatch | 1 nA | 1.512 mV / 55.3 mV | 2.74% | 5% |
| synapse_mismatch_low (stretch) | 0.2 nA | 1.512 mV / 46.7 mV | 3.24% | 5% |

The 1 nA figure is below the 3% aimed for, and both figures are inside 3.5%, the limit less the 30% margin that the architecture sets for rows judged over 30 mismatch samples.

## Layout

The cell is drawn by `ellnoisesizer gds mirror_synapse` from cells/mirror_synapse/floorplan.toml. Every strip between gates is contacted and dropped on li1 to a met1 pad under the row, and every gate is contacted on a poly head above it. The gate pitch is rounded up to a whole number of 0.46 um tracks (10.58 um here), so the pads fall on the router's grid. The router joins syn_in, syn_out and vdd on met1 (horizontal) and met2 (vertical), and pins syn_in and syn_out on met2 over the outer ring. The vdd and vss pins are on the met1 of the two rings.

![mirror_synapse layout, written by make views](mirror_synapse.png)

The cell measures 67.45 um by 5.50 um, or 371.0 um2. That is well above the 200 um2 that the architecture budgets for the synapse, because six 10 um gates in one row and two rings around them cost far more than the 90 um2 of gate area. The neuron's area row (3000 um2) therefore has less room than planned, and it stays open until the neuron is drawn.

## Sign-off figures

All figures below are from the extracted netlist (Magic, RC) unless marked schematic, with syn_out at 0.45 V. The mismatch figures are sigma/mean over signoff's fixed seeds at tt.

| figure | 1 nA input | 0.2 nA input | run |
| --- | --- | --- | --- |
| predicted mismatch (above) | 2.74% | 3.24% | hand calculation |
| mismatch, 30 samples | 3.06% | 3.64% | `signoff run signoff/lif_neuron.toml` (the sign-off figure) |
| mismatch, 300 samples | 2.80% | 3.32% | `signoff sim signoff/lif_neuron.toml synapse --corner tt --samples 300` |
| mismatch, 300 samples, schematic | 2.77% | 3.29% | the same with `--schematic` |
| output current at tt | 1.0082 nA | 0.2019 nA | `signoff sim signoff/lif_neuron.toml synapse --samples 0` |
| output current at ss | 1.0065 nA | 0.2016 nA | as above |
| output current at ff | 1.0093 nA | 0.2019 nA | as above |
| output current at sf | 1.0076 nA | 0.2018 nA | as above |
| output current at fs | 1.0088 nA | 0.2021 nA | as above |

These figures are with gmin = 1e-15 S and the 371.0 um2 layout. With gmin = 1e-15 S on the earlier 381.5 um2 layout the 30-sample figures were 3.72% and 4.42%, and the 300-sample ones 2.82% and 3.35%. Before that option, at ngspice's default of 1e-12 S, the earlier layout gave 3.71% and 4.36% over 30 samples, and output currents of 1.0077 nA and 0.2018 nA at tt, 1.0056 nA and 0.2010 nA at ss, and 1.0095 nA and 0.2025 nA at ff.

The hand calculation agrees with the 300-sample runs within 3%. The 30-sample sign-off figure lies higher, which is within what 30 samples allow: a sigma over 30 samples is uncertain by about 13%, and its value moves whenever the extraction renumbers the devices, because each instance takes its own draw. Both rows pass their 5% limit, the 0.2 nA row with less room. Across the five corners the copy stays within 1% of the input.
