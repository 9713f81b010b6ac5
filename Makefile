# ellnoisesizer: sized netlists, layouts and sign-off of the neuron's cells

CELLS := mirror_synapse spike_comparator beta_bias device_sampler resistor_sampler mim_sampler lif_neuron
# cells with a template and sizes but no floorplan yet, which have a netlist and no layout
SCHEMATIC_CELLS :=
CONFIG := signoff/lif_neuron.toml
PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
# the working tree's own source, so that a patched copy of the project builds from its patch
TOOL := PYTHONPATH=src $(BIN)/python -m ellnoisesizer

.PHONY: all install devices devices-check netlists rebuilt-netlists gds check-layout capacitance views extract neuron-rc sim neuron-sim leak signoff test bench-layout pending clean

all: signoff

# pinned packages in a virtual environment of the project's own
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

install: $(VENV)/.installed

# full sweeps and fits of the four transistors and the passives, rewriting models/devices and
# doc/devices; CI never runs this, it only checks the committed fits
devices: install
	$(TOOL) devices --out build/devices --models models/devices --pictures doc/devices

devices-check: install
	$(TOOL) devices --check --out build/devices-check --models models/devices

# committed sized netlists, rewritten only on request
netlists: install
	for cell in $(CELLS) $(SCHEMATIC_CELLS); do $(TOOL) netlist $$cell --out netlists || exit 1; done

# the same netlists rebuilt for the [[rebuilt]] comparison
rebuilt-netlists: install
	for cell in $(CELLS) $(SCHEMATIC_CELLS); do $(TOOL) netlist $$cell --out build/netlists || exit 1; done

gds: install
	for cell in $(CELLS); do $(TOOL) gds $$cell --out build/gds || exit 1; done

# centroids, equal units, end dummies and rings, read back from the GDS of every cell
check-layout: gds
	status=0; for cell in $(CELLS); do $(TOOL) check $$cell || status=1; done; exit $$status

# the MIM sampler's capacitance after extraction, against the committed fit at tt within 5%
capacitance: gds
	signoff extract $(CONFIG) mim_sampler --out build/extract-mim --to build/extracted-mim
	$(TOOL).capacitance build/extracted-mim/mim_sampler.spice

# pictures for the design notes
views: gds
	for cell in $(CELLS); do $(TOOL) view $$cell --out doc || exit 1; done

# signoff extract and sim empty their --out folder, so neither may use build/signoff/lif_neuron
extract: gds
	signoff extract $(CONFIG) --out build/extract --to build/extracted

# the neuron's Magic-extracted netlist with wiring resistance, which sign-off does not simulate
neuron-rc: gds
	signoff extract $(CONFIG) lif_neuron -D neuron_parasitics=rc --out build/extract-neuron-rc --to build/extracted-neuron-rc

sim: gds rebuilt-netlists
	signoff sim $(CONFIG) synapse comparator comparator_timing --out build/sim

# the neuron's benches on its schematic at every corner, as doc/lif_neuron.md quotes them
neuron-sim: rebuilt-netlists
	signoff sim $(CONFIG) firing startup recovery noise power neuron_parts --schematic --corner tt,ss,ff,sf,fs --out build/neuron-sim

# the neuron's leak stack on the bias's diode: tracking over the corners and 80 mismatch samples
leak: install
	$(TOOL).leak tracking --out build/leak
	$(TOOL).leak mismatch --out build/leak

signoff: gds rebuilt-netlists
	signoff run $(CONFIG)

test: install
	$(BIN)/python -m pytest -q

# CPU time to build the mirror synapse at 8, 32 and 64 units a device (the tests never run it)
bench-layout: install
	$(TOOL).layout.benchmark

pending:
	@cat signoff/pending

clean:
	rm -rf build/gds build/netlists build/extract build/extracted build/extract-mim build/extracted-mim build/extract-neuron-rc build/extracted-neuron-rc build/capacitance build/sim build/neuron-sim build/leak build/signoff build/devices build/devices-check
