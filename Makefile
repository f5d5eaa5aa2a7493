# habsram16 make targets

PYTHON ?= python3
CONFIG := signoff/habsram16.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: macro qcrit snm test check

# Whole macro at the typical corner
macro:
	signoff sim $(CONFIG) macro_function --corner tt

# Qcrit against tau, pattern and aged case at one corner, kept in doc/
qcrit:
	signoff sim $(CONFIG) qcrit_aging --corner $(CORNER)
	$(PYTHON) -m habsram.record \
		build/signoff/habsram16.sim.qcrit_aging/spec/qcrit_aging/$(CORNER)/command.log \
		doc/qcrit_$(CORNER).csv --bench qcrit_aging --corner $(CORNER) --netlist schematic

# Read SNM and write margin, 40 mismatch samples
snm:
	signoff sim $(CONFIG) cell_snm --corner $(CORNER) --samples 40
	signoff sim $(CONFIG) cell_write --corner $(CORNER) --samples 40

test:
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending
