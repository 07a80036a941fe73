# khucoilbias -- build and run
#
#   make rtl      compile the calibration logic for the benches (Icarus, d_cosim)
#   make signoff  signoff run on each configuration in signoff/ (CI does this)
#   make demo     the regulator at typical: code sweep and a reversal into the
#                 coil, with a plot (docs/img/demo_tt.png)
#   make test     the project's own tests (measurement scripts, RTL smoke test)

SHELL  := /bin/bash
PYTHON ?= python3
BUILD  := build

.PHONY: all rtl signoff demo test clean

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

signoff: rtl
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

clean:
	rm -rf $(BUILD) spec
