# khucoilbias -- build and run
#
#   make rtl      compile the calibration logic for the benches (Icarus, d_cosim)
#   make signoff  signoff run on each configuration in signoff/ (CI does this)
#   make demo     the regulator at typical: code sweep and a reversal into the
#                 coil, with a plot (doc/img/demo_tt.png)
#   make test     the project's own tests (measurement scripts, RTL smoke test)
#   make blocks   every block characterisation deck in benches/blocks/, one
#                 ngspice at a time, logs in build/blocks/NAME.log (not in CI)
#   make crossed  each block's shortest deck at the crossed corners (slow
#                 transistors with fast passives and the reverse, fast and
#                 hot at the low supply); figures and failures in
#                 runs/crossed.txt (not in CI)
#   make layout   the drawn core's GDS in build/layout
#   make layout-picture  doc/img/khc_core_layout.png from that GDS

SHELL  := /bin/bash
PYTHON ?= python3
BUILD  := build

.PHONY: all rtl signoff demo test blocks crossed layout layout-picture clean

all: rtl

rtl: $(BUILD)/rtl/khc_cal.vvp $(BUILD)/rtl/khc_cal_cosim.so

# Icarus: the logic's own tests
$(BUILD)/rtl/khc_cal.vvp: rtl/khc_cal.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ -s khc_cal rtl/khc_cal.sv

# Verilator through ngspice's vlnggen: the model that d_cosim runs in the
# benches (benches/logic.inc)
$(BUILD)/rtl/khc_cal_cosim.so: rtl/khc_cal.sv benches/khc_cal_cosim.v
	rm -rf $(BUILD)/rtl/khc_cal_cosim_obj_dir $@
	mkdir -p $(BUILD)/rtl
	cd $(BUILD)/rtl && ngspice vlnggen ../../benches/khc_cal_cosim.v ../../rtl/khc_cal.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -s $@ || { cat $(BUILD)/rtl/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

signoff: rtl layout
	@set -e; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml|signoff/corners.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; \
	  start=$$(date +%s); \
	  signoff run $$cfg; \
	  echo "== $$cfg took $$(( $$(date +%s) - start )) s"; \
	done

demo: rtl
	$(PYTHON) scripts/demo.py

test: rtl
	$(PYTHON) -m pytest -q tests

# The decks include design/... and benches/... relative to the repository
# root; ngspice reads the kit's .spiceinit from its working folder, so they
# run in build/blocks with links to those two folders. A deck fails on a
# non-zero exit or an error line, failed measure, aborted run or timestep
# failure in its log.
BLOCK_DECKS := $(sort $(wildcard benches/blocks/*.sp))
blocks:
	@mkdir -p $(BUILD)/blocks
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/blocks/
	@ln -sfn ../../design $(BUILD)/blocks/design
	@ln -sfn ../../benches $(BUILD)/blocks/benches
	@fail=0; for d in $(BLOCK_DECKS); do \
	  n=$$(basename $$d .sp); \
	  start=$$(date +%s); \
	  if (cd $(BUILD)/blocks && PDK=ihp-sg13g2 ngspice -b $$d > $$n.log 2>&1) \
	     && ! grep -Eiq '(^|[^a-z_])error|failed!|aborted|too small' $(BUILD)/blocks/$$n.log; then \
	    echo "== $$n ok ($$(( $$(date +%s) - start )) s)"; \
	  else \
	    echo "== $$n FAILED, see $(BUILD)/blocks/$$n.log"; fail=1; \
	  fi; \
	done; exit $$fail

crossed:
	$(PYTHON) scripts/crossed.py
# KLayout with the kit's PCells, headless
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout:
	mkdir -p $(BUILD)/layout
	$(KLAYOUT) -rd out=$(BUILD)/layout/khc_sense.gds -r layout/khc_core.py

layout-picture: layout
	$(KLAYOUT) -rd gds=$(BUILD)/layout/khc_core.gds -rd png=doc/img/khc_core_layout.png -r layout/plot_core.py

clean:
	rm -rf $(BUILD) spec
