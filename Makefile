VENV = .venv
PYTHON = $(VENV)/bin/python
PARMA = $(PYTHON) -m parma.cli
INSTALLED = $(VENV)/installed
CELL ?= sense_amp
DESIGN ?= designs/$(CELL).toml

.PHONY: design test venv netlist layout pex check-ring signoff built clean fit mc agreement weights

# the main job on the default specification
design: netlist layout signoff

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

# the package and its test tools; installed again when pyproject.toml changes
venv: $(INSTALLED)

$(INSTALLED): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

netlist: $(INSTALLED)
	$(PARMA) netlist --design $(DESIGN) --out cells/$(CELL).spice

layout: $(INSTALLED)
	$(PARMA) layout --design $(DESIGN) --out build/gds/$(CELL).gds

# the P+ guard ring on VSS around the input and latch NMOS pairs, which extraction cannot see
check-ring: layout
	$(PARMA) check-ring --gds build/gds/$(CELL).gds --cell $(CELL)

# the netlist that sign-off simulates: Magic's R and C extraction of the built layout, given by
# signoff extract with pex unset, with its supply networks reduced
pex: layout
	signoff extract signoff/$(CELL).toml -D pex=
	$(PARMA) pex --netlist build/extracted/$(CELL).spice --out build/pex/$(CELL).spice

# views built from source into build/, for the sign-off's comparison with the committed ones
built: pex
	$(PARMA) netlist --design $(DESIGN) --out build/cells/$(CELL).spice

signoff: built
	signoff run signoff/$(CELL).toml

# pair mismatch coefficients of both devices from 500 Monte Carlo samples of each size
fit: $(INSTALLED)
	$(PARMA) fit --samples 500 --run-name 'make fit' $(if $(WORKERS),--workers $(WORKERS))

# offset statistics of 500 samples at the typical corners on the netlist extracted from the built layout
mc: built
	$(PARMA) mc --netlist build/pex/$(CELL).spice --samples 500 --run-name 'make mc' $(if $(WORKERS),--workers $(WORKERS))

# offset equations against ngspice on the hand sizing and the reference sizing; the exit status
# is 1 when a sizing misses the agreement target, after the page is written
agreement: $(INSTALLED)
	$(PARMA) agreement --doc doc/agreement.rst --run-name 'make agreement' $(if $(WORKERS),--workers $(WORKERS))

# offset weight of each matched device at the typical corners, schematic against the netlist extracted from the built layout
weights: built
	$(PARMA) weights --schematic cells/$(CELL).spice --extracted build/pex/$(CELL).spice --design $(DESIGN) --run-name 'make weights' $(if $(WORKERS),--workers $(WORKERS))

clean:
	rm -rf build
