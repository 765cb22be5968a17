# Larmod: make builds what the benches need (the logic for d_cosim); make test runs the project's tests and the
# sign-off of every configuration in signoff/, then prints what is not yet met (signoff/pending).
PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build

.PHONY: all logic conversion test pytest signoff pending coefficients trim spectrum crossings clean
all: logic

logic: $(BUILD)/logic/larmod_logic.vvp

$(BUILD)/logic/larmod_logic.vvp: rtl/larmod_logic.sv
	mkdir -p $(BUILD)/logic
	$(IVERILOG) -g2012 -o $@ rtl/larmod_logic.sv

# a short conversion at tt: the whole modulator from power-up, 90 cycles (about 6 CPU-minutes)
conversion: all
	signoff sim signoff/larmod.toml startup --corner tt --out $(BUILD)/signoff/conversion

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; a FAIL stops make; OPEN (all failures pending) and PASS go on.
# signoff's default of one simulation a core: more at once cost 1.5x the CPU a cycle on the CI machine (RL8).
signoff: all
	@set -e; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; signoff run $$cfg; \
	done

pending:
	@echo "== signoff/pending: what is not yet met"; cat signoff/pending

# the loop coefficients with the measured delays (model; about 15 minutes on 2 cores)
coefficients:
	cd model && $(PYTHON) derive_coefficients.py

# test mode end to end at the four corners, for the record (bench trim_record: 50-80 CPU-minutes a corner, not in CI)
trim: all
	@set -e; for corner in tt ss_hot ss_cold ff_cold; do \
	  signoff sim signoff/larmod.toml trim_record --corner $$corner --out $(BUILD)/signoff/trim.$$corner; \
	done

# the SQNDR spectrum at tt, for the record (bench spectrum_record: 1089 cycles, 100-115 minutes, not in CI)
spectrum: all
	signoff sim signoff/larmod.toml spectrum_record --corner tt --out $(BUILD)/signoff/spectrum.tt

# each block's shortest bench at the crossings beyond the sign-off corners (sweeps/crossings.toml; doc/crossings.md)
CROSSINGS := ff_hot_low ss_passives_fast ff_passives_slow
crossings: all
	@set -e; for corner in $(CROSSINGS); do for bench in ol1 ol2 dac1 cmp rc; do \
	  signoff sim sweeps/crossings.toml $$bench --corner $$corner -j 2 --out $(BUILD)/crossings/$$bench.$$corner; \
	done; done

clean:
	rm -rf $(BUILD)
