# Irinc build and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/irinc.toml
MAIN_BENCHES := ac noise p1db power whole startup
BUILD := build

.PHONY: all typical test unit pending signoff iip3 crossings mismatch tester-constants clean

all: typical

# Run the main benches at the typical corner and print their figures
typical:
	@mkdir -p $(BUILD)
	@for bench in $(MAIN_BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt | tee $(BUILD)/typical.$$bench.txt || exit 1; \
	done
	@echo
	@echo "Figures at tt (schematic):"
	@cat $(BUILD)/typical.*.txt | grep -E '^[a-z0-9_]+ tt:' | sed 's/^/  /'

# Unit tests of the tester's measurement and decision code
unit:
	tclsh tests/run.tcl

# Sign-off of every configuration
signoff:
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# Items still open, the list that every CI run prints
pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit pending signoff

# Two-tone intercept at typical, the stretch row
iip3:
	$(SIGNOFF) sim $(CONFIG) iip3 --corner tt

# Shortest benches at the crossings of the specification's ranges
crossings:
	tclsh scripts/crossings.tcl

# Trim bench with 100 mismatch samples at tt and ss_hot, outside sign-off
mismatch:
	@mkdir -p $(BUILD)/mismatch
	@for corner in tt ss_hot; do \
		$(SIGNOFF) sim $(CONFIG) trim --corner $$corner --samples 100 --out $(BUILD)/mismatch/$$corner \
			| tee $(BUILD)/mismatch/$$corner.txt || exit 1; \
	done

# Tester constants at typical; rewrites tester/typical.tcl
tester-constants:
	$(SIGNOFF) sim $(CONFIG) characterise --corner tt
	cp $(BUILD)/signoff/irinc.sim.characterise/spec/characterise/tt/typical.tcl tester/typical.tcl

clean:
	rm -rf $(BUILD)
