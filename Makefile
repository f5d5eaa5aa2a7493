# habsram16 make targets

PYTHON ?= python3
CONFIG := signoff/habsram16.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
ALL_CORNERS := tt,ss_cold,ff_hot,fnsp_hot,snfp_cold
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

# glibc backs malloc with transparent huge pages where the kernel allows it (madvise). A
# whole-macro run holds 3.3 GiB of device data, and with huge pages its ngspice takes about a
# third less CPU time, with the same output (design notes, "Huge pages for ngspice").
export GLIBC_TUNABLES := glibc.malloc.hugetlb=1

.PHONY: macro qcrit snm power-corners setup-hold crossings layout column-lvs column-pex wire-loads column-png core-png model-check bist datasheet test check $(SIGNOFF_RUNS)

# Whole macro at the typical corner
macro: layout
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

# Supply current and standby leakage at every corner; the rows hold at one corner each, so
# CI runs these benches there alone and the full table is recorded in doc/, also when a corner
# misses a row's limit. Each run holds a whole macro in memory, so no more run at once than in
# make check.
POWER_CORNERS_JOBS ?= $(SIGNOFF_JOBS)
power-corners: layout
	@status=0; \
	signoff sim $(CONFIG) macro_power macro_standby --corner $(ALL_CORNERS) \
		-j $(POWER_CORNERS_JOBS) --out build/signoff/power_corners || status=1; \
	cp build/signoff/power_corners/spec/values.csv doc/power_corners.csv || status=1; \
	exit $$status

# Setup and hold searches on the whole macro, sweeps/setup_hold.toml. They took 54 CPU-minutes
# over the five corners, so they stay out of CI; macro_function holds the stated window there.
# Each search holds a whole macro in memory, so they take the cores that make check gives the
# macro's configuration. The figures are recorded even when a row fails.
SETUP_HOLD_CORNERS ?= $(ALL_CORNERS)
SETUP_HOLD_JOBS ?= $(SIGNOFF_JOBS)
setup-hold: layout
	@status=0; \
	signoff sim sweeps/setup_hold.toml setup_search hold_search --corner $(SETUP_HOLD_CORNERS) \
		-j $(SETUP_HOLD_JOBS) --out build/signoff/setup_hold || status=1; \
	cp build/signoff/setup_hold/spec/values.csv doc/setup_hold.csv || status=1; \
	exit $$status

# Each block's shortest bench at the temperature and supply crossings, into doc/crossings.rst
crossings: layout
	$(PYTHON) -m habsram.crossings --jobs 2

# Model parameters from block benches, and the model's access against a whole-macro read
model-check: layout
	signoff sim $(CONFIG) model_check --corner $(CORNER)

# March C- controller: bench against the model, reset test, and the stock OpenROAD flow
bist:
	signoff sim $(CONFIG) bist bist_reset bist_flow --corner tt

# doc/datasheet.md and its plots from a signoff run's folder
RUN ?= build/signoff/habsram16
RUN_NAME ?= signoff run of the working tree
datasheet:
	$(PYTHON) -m habsram.datasheet $(RUN) --run "$(RUN_NAME)"

# Magic draws the column, the array, the wordline driver and the replica timer's leaves into
# build/layout, each script failing on a DRC error
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl </dev/null
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/array.tcl </dev/null
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wordline_driver.tcl </dev/null
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dummy_row.tcl </dev/null
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/replica_column.tcl </dev/null

column-lvs: layout
	signoff extract signoff/column.toml column
	signoff run signoff/column.toml --only lvs

column-pex: layout
	signoff extract signoff/column.toml column

# Wire of the drawn column's bitlines and wordlines, which the replica timer and column_sense's
# other columns carry as their loads
wire-loads: column-pex
	$(PYTHON) -m habsram.wire_loads build/extracted/column.spice

column-png: layout
	$(KLAYOUT_PYTHON) layout/plot_column.py build/layout/column.gds doc/column_layout.png

# The analog core as the floorplan places it: array, wordline drivers, dummy row and replica
core-png: layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	$(KLAYOUT_PYTHON) layout/plot_column.py build/layout/core.gds doc/core_layout.png \
		--width 560 --height 520 --window -13 -23 82.5 66.5

test:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, printed whole when all end;
# the unit tests run beside them, since they take a core for under a minute.
check: layout
	@mkdir -p build
	@status=0; \
	$(MAKE) --no-print-directory -k -j $$(( $(words $(SIGNOFF_RUNS)) + 1 )) test $(SIGNOFF_RUNS) || status=1; \
	for run in $(SIGNOFF_RUNS); do \
		echo "== $$run"; \
		cat build/$$run.log; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# A whole-macro run holds about 3.5 GiB (macro_function and macro_window, which also save the
# input pins), so the macro's configuration runs no more benches at once than the memory takes,
# with room for the array's bench beside them. Ten whole-macro runs at once filled a 23 GiB
# machine and the kernel stopped three of them, and six beside other simulations lost one. The
# column's and the replica timer's configurations are small and take two cores each. The array's bench holds
# 2.0 GiB, so its configuration runs one bench at a time beside them.
MACRO_RUN_GIB := 4.0
SIGNOFF_JOBS ?= $(shell $(PYTHON) -c "import os; memory = os.sysconf('SC_PAGE_SIZE') * os.sysconf('SC_PHYS_PAGES') / 2**30; print(max(1, min(len(os.sched_getaffinity(0)), int(memory // $(MACRO_RUN_GIB)))))")
JOBS_habsram16 = $(SIGNOFF_JOBS)
JOBS_column = 2
JOBS_array = 1
JOBS_wordline_driver = 1
JOBS_replica_timer = 2

$(SIGNOFF_RUNS): signoff-%:
	@echo "== started signoff run signoff/$*.toml on $(or $(JOBS_$*),1) cores"
	@signoff run -j $(or $(JOBS_$*),1) signoff/$*.toml > build/signoff-$*.log 2>&1; \
	status=$$?; \
	echo "== signoff run signoff/$*.toml ended: $$(tail -n 1 build/signoff-$*.log) (exit $$status)"; \
	exit $$status
