# khucoilbias -- build and run
#
#   make rtl      compile the calibration logic for the benches (Icarus, d_cosim)
#   make signoff  signoff run on each configuration in signoff/ (CI does this)
#   make demo     the regulator at typical: code sweep and a reversal into the
#                 coil, with a plot (doc/img/demo_tt.png); builds the logic
#                 models and the core netlist that it simulates first
#   make plots    the datasheet's curves at typical in doc/img/ (benches at
#                 tt through signoff sim, the model bench's one-LSB steps and
#                 the layout picture)
#   make test     the project's own tests (measurement scripts, RTL smoke test)
#   make blocks   every block characterisation deck in benches/blocks/, one
#                 ngspice at a time, logs in build/blocks/NAME.log (not in CI)
#   make crossed  each block's shortest deck at the crossed corners (slow
#                 transistors with fast passives and the reverse, fast and
#                 hot at the low supply); figures and failures in
#                 runs/crossed.txt (not in CI)
#   make logic    the calibration logic's bench around the model and its
#                 reset test (Icarus), as signoff's logic bench runs them
#   make flow     khc_cal through the stock OpenROAD flow in build/flow,
#                 with its slack at the slow and fast corners
#   make flow-picture  doc/img/khc_cal_routed.png from the flow's own picture
#   make calsweep the calibration over every 0.01 LSB of offset, at tt's
#                 trim and at three corners' trim steps; worst residual and
#                 failures in runs/calsweep.txt (not in CI)
#   make linearity  the model's INL and DNL at tt over 200 mismatch seeds of
#                 the DAC; record in runs/model_linearity.txt (not in CI)
#   make noise-long  .noise of the coil current from 0.1 Hz to 1 MHz at the
#                 five corners and the model's seeded noise against it;
#                 record in runs/model_noise_long.txt (not in CI)
#   make model-corner-swap  the model with tt's parameters against the
#                 transistors at ff_cold (row model_lowcode); record in
#                 runs/model_corner_swap.txt (not in CI)
#   make layout   the drawn core's GDS in build/layout
#   make core-netlist  the netlist of the drawn core that the regulator's
#                 benches simulate: Magic's capacitance extraction (signoff
#                 extract) with its parallel fingers merged into one device
#                 each (scripts/merge_parallel.py), build/core/khc_core.spice
#   make layout-picture  doc/img/khc_core_layout.png from that GDS

SHELL  := /bin/bash
PYTHON ?= python3
BUILD  := build

.PHONY: all rtl signoff demo plots test blocks crossed logic flow flow-picture calsweep linearity noise-long model-corner-swap layout core-netlist layout-picture clean

all: rtl

rtl: $(BUILD)/rtl/khc_cal.vvp $(BUILD)/rtl/khc_cal_cosim.so

# Icarus: the logic's own tests
$(BUILD)/rtl/khc_cal.vvp: rtl/khc_cal.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ -s khc_cal rtl/khc_cal.sv

# Verilator model of the logic that d_cosim runs in the benches
# (benches/logic.inc), with the project's own shim to d_cosim
NGSPICE_SRC   ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts/src
VERILATOR_INC ?= $(shell verilator --getenv VERILATOR_ROOT)/include
COSIM_OBJ     := $(BUILD)/rtl/khc_cal_cosim_obj_dir

$(BUILD)/rtl/khc_cal_cosim.so: rtl/khc_cal.sv benches/khc_cal_cosim.v benches/khc_cal_cosim_shim.cpp
	rm -rf $(COSIM_OBJ) $@
	mkdir -p $(BUILD)/rtl
	verilator --cc --build -Mdir $(COSIM_OBJ) -CFLAGS -fpic --top-module khc_cal_cosim \
	  benches/khc_cal_cosim.v rtl/khc_cal.sv > $(BUILD)/rtl/verilator.log 2>&1 \
	  || { cat $(BUILD)/rtl/verilator.log; exit 1; }
	g++ -shared -fpic -O2 -I$(COSIM_OBJ) -I$(VERILATOR_INC) -I$(VERILATOR_INC)/vltstd -I$(NGSPICE_SRC) \
	  -o $@ benches/khc_cal_cosim_shim.cpp $(COSIM_OBJ)/Vkhc_cal_cosim__ALL.a $(COSIM_OBJ)/libverilated.a -pthread

signoff: rtl layout core-netlist
	@set -e; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml|signoff/corners.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; \
	  start=$$(date +%s); \
	  signoff run $$cfg; \
	  echo "== $$cfg took $$(( $$(date +%s) - start )) s"; \
	done

demo: rtl core-netlist
	$(PYTHON) scripts/demo.py

plots: rtl core-netlist layout-picture
	$(PYTHON) scripts/plots.py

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

logic:
	$(PYTHON) tests/logic/run_logic.py

flow:
	$(PYTHON) flow/run_flow.py

flow-picture: flow
	$(PYTHON) scripts/flow_picture.py

calsweep:
	$(PYTHON) scripts/calsweep.py

# the model's records; each runs the model bench through `signoff sim`
# (build/records) and needs the drawn core's netlist
linearity: core-netlist
	$(PYTHON) scripts/model_records.py linearity --seeds 200 --jobs 3

noise-long: core-netlist
	$(PYTHON) scripts/model_records.py noise-long --jobs 3

model-corner-swap: core-netlist
	$(PYTHON) scripts/model_records.py corner-swap
# KLayout with the kit's PCells, headless
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout:
	mkdir -p $(BUILD)/layout
	$(KLAYOUT) -rd out=$(BUILD)/layout/khc_sense.gds -r layout/khc_core.py

# signoff/khucoilbias.toml simulates build/core/khc_core.spice ($$core_netlist);
# with core_netlist empty, `signoff extract` writes Magic's own extraction
core-netlist: layout
	signoff extract signoff/khucoilbias.toml khc_core -D core_netlist=
	mkdir -p $(BUILD)/core
	cp $(BUILD)/extracted/khc_core.spice $(BUILD)/core/khc_core_magic_c.spice
	$(PYTHON) scripts/merge_parallel.py $(BUILD)/core/khc_core_magic_c.spice $(BUILD)/core/khc_core.spice

layout-picture: layout
	$(KLAYOUT) -rd gds=$(BUILD)/layout/khc_core.gds -rd png=doc/img/khc_core_layout.png -r layout/plot_core.py

clean:
	rm -rf $(BUILD) spec
