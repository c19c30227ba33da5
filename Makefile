PYTHON ?= $(shell [ -x .venv/bin/python ] && echo .venv/bin/python || echo python3)
PARMA = $(PYTHON) -m parma.cli
CELL ?= sense_amp
DESIGN ?= designs/$(CELL).toml

.PHONY: design test netlist layout signoff built clean

# the main job on the default specification
design: netlist layout signoff

test:
	$(PYTHON) -m pytest -q tests

netlist:
	$(PARMA) netlist --design $(DESIGN) --out cells/$(CELL).spice

layout:
	$(PARMA) layout --design $(DESIGN) --out build/gds/$(CELL).gds

# views built from source into build/, for the sign-off's comparison with the committed ones
built:
	$(PARMA) netlist --design $(DESIGN) --out build/cells/$(CELL).spice
	$(PARMA) layout --design $(DESIGN) --out build/gds/$(CELL).gds

signoff: built
	signoff run signoff/$(CELL).toml

clean:
	rm -rf build
