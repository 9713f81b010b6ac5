# ellnoisesizer

ellnoisesizer sizes subthreshold neuron and synapse cells on SKY130 from noise and mismatch targets, draws them in common-centroid form with klayout.db, and proves them after extraction. The proving block is a leaky integrate-and-fire neuron with one current-mirror synapse at 1.8 V, specified in signoff/lif_neuron.limits.toml.

The device layer fits the kit's four transistors (nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt) and the two passives against ngspice: noise forms with their residuals, flicker and gm/ID tables, EKV DC models and passive values at every corner of the specification, Pelgrom coefficients from fixed-seed Monte Carlo, and two claims of the noise reference measured on SKY130 (design note Device layer). The fits are committed in models/devices/. The tool also draws and signs off its first central cell, the PMOS current-mirror synapse (design note Mirror synapse), together with a device sampler that holds one two-finger row of each transistor primitive (nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt) with its ports brought up to met3, a resistor sampler of four res_xhigh_po_0p35 segments in series, and a MIM sampler with one cap_mim_m3_1 over the first half of a split array of eight. The second drawn and signed-off cell is the spike comparator (design note Spike comparator), whose input pair and load are each placed ABBA over BAAB in two rows, with every pfet group in one n-well region and the rest in one p+ ring. The third is the beta-multiplier bias with its start-up (design note Beta-multiplier bias), signed off against rows of our own configuration. The neuron itself (design note Leaky integrate-and-fire neuron) is drawn whole as one cell from the groups of those three and its own leak, threshold, set-dominant latch, timer and reset, and its membrane noise, supply current at 100 Hz, firing, start-up, recovery and area rows are judged on its extracted layout. The sizer is not built yet. signoff/pending lists every row, cell and fault of the specification that is still open, with its reason.

## Commands

| command | what it does |
| --- | --- |
| `make` | installs the pinned packages into build/venv, draws every cell (build/gds), rebuilds the sized netlists (build/netlists) and runs the sign-off on them |
| `make test` | installs the pinned packages and runs the tests |
| `make devices-check` | sweeps a fixed subset of the devices again and compares it with the committed fits; CI runs it |

Both need Python 3.11 and the process kit under `$PDK_ROOT` (sky130A). Other targets: `make devices` (every device sweep, fit and Monte Carlo run, about 2.5 minutes on two cores; it rewrites models/devices/ and doc/devices/ and is never run by CI), `make gds`, `make check-layout` (the common-centroid and capm.10 check of every drawn cell, read from its GDS; CI runs it), `make capacitance` (the MIM sampler's extracted capacitance against its fit; CI runs it), `make netlists` (rewrites the committed netlists/), `make extract` and `make sim` (each with its own output folder under build/), `make neuron-sim` (the neuron's benches on its schematic at every corner), `make neuron-rc` (the neuron's Magic-extracted netlist with wiring resistance, which sign-off does not simulate; CI runs it), `make leak` (the neuron's leak stack on the bias's diode over the corners and 80 mismatch samples), `make pending`.

The command line is `ellnoisesizer netlist CELL` (into build/netlists unless --out says otherwise), `ellnoisesizer gds CELL`, `ellnoisesizer check CELL` and `ellnoisesizer devices [--check]`, run from the repository's root. A cell is described by cells/CELL/floorplan.toml (matched groups, unit counts, rings and routing order), cells/CELL/template.spice (the subcircuit with its sizes as .param symbols) and cells/CELL/sizes.toml (their values); see the design note Layout generator. A floorplan may take the groups of other cells as parts of its own (lif_neuron takes the synapse, the comparator and the bias), and the cell's netlist then keeps those as instances of their own netlists. A cell with no floorplan gets its netlist from the template with the sizes put in. `make views` writes the PNG pictures of the cells into doc/.

## Tools the project needs

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off: DRC (KLayout deck and Magic), LVS (Magic and Netgen), extraction and the specification's rows over corners and mismatch |
| ngspice 45, Magic, Netgen, KLayout | called by `signoff` |
| numpy, scipy, pandas, klayout, matplotlib, pytest | pinned in pyproject.toml, all served by PyPI |

Only a sign-off run whose last line reads SIGNOFF PASS is signed off. A run in which something fails that signoff/pending lists ends in SIGNOFF OPEN. The rows of our own in that list (keys that start with ellnoisesizer:) are not checks of signoff, so a run can pass while they are open, and none of them may be open at a release.
