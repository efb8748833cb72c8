# Irinc build and sign-off

SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/irinc.toml
MAIN_BENCHES := ac noise p1db power whole startup
BUILD := build

.PHONY: all typical test unit model-trim pending signoff layout antenna extract layout-plot noise-share iip3 crossings off-leakage mismatch macro-rc core-currents model-parameters tester-constants datasheet-plots clean

all: typical

# Run the main benches at the typical corner on the extracted core and print their figures
# A bench that exits non-zero or prints no figure fails the target.
typical: extract
	@mkdir -p $(BUILD)
	@status=0; for bench in $(MAIN_BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt > $(BUILD)/typical.$$bench.txt 2>&1; code=$$?; \
		cat $(BUILD)/typical.$$bench.txt; \
		if [ $$code -ne 0 ] || ! grep -qE "^$$bench tt: [a-z0-9_]+=" $(BUILD)/typical.$$bench.txt; then \
			echo "typical: $$bench gave no figure at tt (exit $$code)" >&2; status=1; \
		fi; \
	done; \
	echo; \
	echo "Figures at tt (the assembled macro extracted from its layout, capacitance only, fingers merged):"; \
	for bench in $(MAIN_BENCHES); do grep -E "^$$bench tt:" $(BUILD)/typical.$$bench.txt | sed 's/^/  /'; done; \
	exit $$status

# Unit tests of the tester's measurement and decision code
unit:
	tclsh tests/run.tcl

# Tester trim procedure on the real-number model, against the model's own balance
model-trim:
	tclsh model/trim_search.tcl

# Sign-off of every configuration, the configurations side by side
signoff: extract
	@mkdir -p $(BUILD)
	@pids=""; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config (log in $(BUILD)/signoff-$$name.log)"; \
		$(SIGNOFF) run $$config > $(BUILD)/signoff-$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; for entry in $$pids; do \
		pid=$${entry%%:*}; name=$${entry#*:}; \
		wait $$pid || status=1; \
		echo "signoff run signoff/$$name.toml"; cat $(BUILD)/signoff-$$name.log; \
	done; exit $$status

# Items still open, the list that every CI run prints
pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit model-trim pending layout antenna extract signoff off-leakage

# Drawn cells, each from its Magic script in its own run folder, with the rppd EXTBlock layer added
# The macro's script draws every block again inside the macro, and writes the macro's
# abstract with Magic's own lef write.
LAYOUT_CELLS := nc_core bias test_atten detectors irinc
LAYOUT_GDS := $(LAYOUT_CELLS:%=$(BUILD)/gds/%.gds)
layout:
	@rm -f $(LAYOUT_GDS) $(BUILD)/lef/irinc.lef
	@$(MAKE) --no-print-directory $(LAYOUT_GDS) $(BUILD)/lef/irinc.lef

$(BUILD)/lef/irinc.lef: $(BUILD)/gds/irinc.gds
	@mkdir -p $(BUILD)/lef
	@test -s $(BUILD)/layout/irinc/irinc.lef || { echo "layout: no abstract of irinc written, see $(BUILD)/layout/irinc/magic.log" >&2; exit 1; }
	cp $(BUILD)/layout/irinc/irinc.lef $@

$(BUILD)/gds/%.gds: layout/%.tcl layout/draw.tcl layout/write.tcl
	@rm -rf $(BUILD)/layout/$* && mkdir -p $(BUILD)/layout/$* $(BUILD)/gds
	cd $(BUILD)/layout/$* && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/write.tcl > magic.log 2>&1 || true
	@grep -E "^(Error|layout:)" $(BUILD)/layout/$*/magic.log || true
	@test -s $(BUILD)/layout/$*/$*.gds || { echo "layout: no GDS of $* written, see $(BUILD)/layout/$*/magic.log" >&2; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $(BUILD)/layout/$*/$*.gds
	cp $(BUILD)/layout/$*/$*.gds $@

# Antenna rules of the kit's KLayout deck on the assembled macro, which signoff does not check
ANTENNA_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
antenna: layout
	@rm -rf $(BUILD)/antenna && mkdir -p $(BUILD)/antenna
	cd $(BUILD)/antenna && $(PYTHON_EXE) $(ANTENNA_DECK) --path=../gds/irinc.gds --topcell=irinc --antenna_only --mp=1 --run_dir=. > antenna.log 2>&1 || true
	tclsh layout/antenna.tcl $(BUILD)/antenna/irinc_irinc_antenna.lyrdb

# Magic's extraction of the assembled macro and of each block, matched to the schematic,
# with the fingers of each device merged into one instance for the benches
EXTRACTED_CELLS := irinc nc_core bias test_atten detectors
extract: layout
	$(SIGNOFF) extract $(CONFIG) $(EXTRACTED_CELLS) -D macro_extraction= -D core_extraction= -D bias_extraction= -D atten_extraction= -D detectors_extraction= --out $(BUILD)/signoff/extract --to $(BUILD)/extracted/magic
	@for cell in $(EXTRACTED_CELLS); do \
		tclsh layout/merge_parallel.tcl $(BUILD)/extracted/magic/$$cell.spice $(BUILD)/extracted/$${cell}_merged.spice || exit 1; \
	done

# Pictures of the core and the macro for the documents; rewrites doc/nc_core_layout.png and doc/irinc_layout.png
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py $(BUILD)/gds/nc_core.gds doc/nc_core_layout.png
	$(PYTHON_EXE) layout/plot.py $(BUILD)/gds/irinc.gds doc/irinc_layout.png

# CG device's share of output noise at typical, schematic core
noise-share:
	$(SIGNOFF) sim $(CONFIG) noise_share --corner tt --schematic

# Two-tone intercept at typical, the stretch row
iip3:
	$(SIGNOFF) sim $(CONFIG) iip3 --corner tt

# Shortest benches at the crossings of the specification's ranges
crossings:
	tclsh scripts/crossings.tcl

# Off current at ff, 85 C and 1.32 V, the crossing where leakage is highest, printed by CI
# The row's verdict is printed and gates nothing here; a run that gives no figure fails.
off-leakage: extract
	@mkdir -p $(BUILD)
	@$(SIGNOFF) sim $(CONFIG) off --corner ff_cold --at temp=85 --out $(BUILD)/off-leakage > $(BUILD)/off-leakage.txt 2>&1; \
		cat $(BUILD)/off-leakage.txt; \
		grep -qE "^off ff_cold temp=85[.0]*: .*off_current_ua=" $(BUILD)/off-leakage.txt || \
		{ echo "off-leakage: the off bench gave no off current at ff, 85 C, 1.32 V" >&2; exit 1; }

# Trim bench with 100 mismatch samples at tt and ss_hot, outside sign-off
mismatch:
	@mkdir -p $(BUILD)/mismatch
	@for corner in tt ss_hot; do \
		$(SIGNOFF) sim $(CONFIG) trim --corner $$corner --samples 100 --out $(BUILD)/mismatch/$$corner \
			| tee $(BUILD)/mismatch/$$corner.txt || exit 1; \
	done

# Core branch currents at ff, 85 C, 1.32 V and code 15 for the metal widths in doc/layout.rst
core-currents:
	$(SIGNOFF) sim benches/currents.toml currents --corner ff_cold --at temp=85 --schematic

# AC bench at tt with Magic's extraction of the assembled macro with resistance, outside CI
macro-rc:
	$(SIGNOFF) sim $(CONFIG) ac --corner tt -D macro_extraction= -D macro_parasitics=rc --out $(BUILD)/macro-rc

# Model parameters at every corner from the model bench; rewrites model/parameters/irinc_*.svh
# Two corners run at a time, with the core extracted from its layout (capacitance only).
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
MODEL_VIEW ?=
model-parameters:
	@rm -rf $(BUILD)/model-parameters
	@mkdir -p $(BUILD)/model-parameters
	@status=0; for pair in "tt ss_hot" "ss_cold ff_cold"; do \
		pids=""; \
		for corner in $$pair; do \
			echo "model-parameters: model bench at $$corner"; \
			$(SIGNOFF) sim $(CONFIG) model --corner $$corner $(MODEL_VIEW) --out $(BUILD)/model-parameters/$$corner \
				> $(BUILD)/model-parameters/$$corner.txt 2>&1 & pids="$$pids $$!"; \
		done; \
		for pid in $$pids; do wait $$pid || status=1; done; \
	done; \
	for corner in $(MODEL_CORNERS); do \
		file=$(BUILD)/model-parameters/$$corner/spec/model/$$corner/irinc_$$corner.svh; \
		tail -n 4 $(BUILD)/model-parameters/$$corner.txt; \
		if [ ! -s $$file ]; then echo "model-parameters: no parameter file at $$corner" >&2; status=1; continue; fi; \
		cp $$file model/parameters/irinc_$$corner.svh; \
	done; exit $$status

# Tester constants at typical; rewrites tester/typical.tcl
tester-constants:
	$(SIGNOFF) sim $(CONFIG) characterise --corner tt
	cp $(BUILD)/signoff/irinc.sim.characterise/spec/characterise/tt/typical.tcl tester/typical.tcl

# Datasheet curves from the last sign-off run; rewrites the PNGs in doc/plots
LABEL ?= signoff run of commit $(shell git rev-parse --short HEAD)
datasheet-plots:
	tclsh scripts/datasheet_plots.tcl $(BUILD)/signoff/irinc/spec doc/plots "$(LABEL)"

clean:
	rm -rf $(BUILD)
