PDK_ROOT ?= /opt/pdk
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
export SPICE_USERINIT_DIR := $(CURDIR)/build/spiceinit

.PHONY: all gmid sizing cosim figures tests signoff check column clean layout

all: gmid cosim layout

build/spiceinit/.spiceinit:
	mkdir -p $(@D)
	{ for f in $(OSDI)/*.osdi; do echo "osdi $$f"; done; echo "set num_threads=1"; } > $@

# GM/ID TABLES
build/gmid/.done: gmid/sweep.py gmid/sweep.sp.in build/spiceinit/.spiceinit
	$(PYTHON) gmid/sweep.py --out build/gmid
	touch $@

gmid: build/gmid/.done

sizing: gmid
	$(PYTHON) gmid/sizing.py

# SEQUENCER FOR D_COSIM
# vlnggen names the library after the first .v file it is given, so a one-line wrapper sets the name.
build/cosim/sequencer.so: rtl/sequencer.sv rtl/sequencer_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	printf '`include "sequencer.sv"\n`include "sequencer_cosim.sv"\n' > build/cosim/sequencer.v
	cd build/cosim && ngspice vlnggen -- --top-module sequencer_cosim -I$(CURDIR)/rtl -Wno-fatal sequencer.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@

cosim: build/cosim/sequencer.so

# DRAWN CORE
# The GDS is built here and never committed.
build/layout/core.gds: layout/core.py
	$(PYTHON_EXE) layout/core.py --out $@

layout: build/layout/core.gds

# DATASHEET FIGURES
# Generated from the tables and the GDS; the PNG files are committed.
figures: gmid layout
	$(PYTHON) gmid/plot.py --out doc/figures
	$(PYTHON_EXE) layout/plot.py --gds build/layout/core.gds --out doc/figures/core_layout.png

# TESTS AND SIGN-OFF
tests:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

check: tests sizing signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# the whole column at typical, with the sequencer in d_cosim
column: all
	signoff sim signoff/lemcds.toml column --corner tt

# SEQUENCER THROUGH THE STOCK OPENROAD FLOW
# Runs in build/flow and prints the figures of the flow bench.
.PHONY: flow
flow:
	$(PYTHON) flow/sequencer_flow.py

# SEQUENCER TESTBENCH AND RESET TEST
# Both run in Icarus in build/logic and print the figures of the logic bench.
.PHONY: logic
logic:
	$(PYTHON) benches/logic.py --folder build/logic

# COLUMN MODEL
# The model bench writes each corner's parameter file in its run folder, which every signoff run
# empties first, so the sweep and the tt copy both run the bench themselves.
MODEL_CONFIG ?= signoff/lemcds.toml
MODEL_RUNS ?= build/signoff/$(basename $(notdir $(MODEL_CONFIG))).sim.model/spec/model
MODEL_JOBS ?= 2
.PHONY: sweep model-params
sweep:
	signoff sim -j $(MODEL_JOBS) $(MODEL_CONFIG) model
	$(PYTHON) model/model_sweep.py sweep --runs $(MODEL_RUNS) --work build/model_sweep --rst doc/model_sweep.rst --png doc/figures/model_linearity.png

model-params:
	signoff sim $(MODEL_CONFIG) model --corner tt
	$(PYTHON) model/model_sweep.py params $(MODEL_RUNS)/tt/column_model.params model/params/tt.params

# SUPPLY RIPPLE
# No row judges supply rejection, so signoff run leaves the bench out. It runs here at every
# corner, and the datasheet's table reads its logs.
SUPPLY_JOBS ?= 4
.PHONY: supply
supply:
	signoff sim -j $(SUPPLY_JOBS) signoff/lemcds.toml supply

# NULLING RESISTOR OVER CORNERS
# The built OTA, M12 with its gate on vdd and a fixed rppd on the schematic loop bench at every
# corner, each from its own configuration under build/compensation, tabled in doc/compensation.rst.
COMPENSATION_JOBS ?= 2
.PHONY: compensation
compensation:
	$(PYTHON) benches/compensation.py run --jobs $(COMPENSATION_JOBS) --rst doc/compensation.rst

# DATASHEET
# Curves and the results table from the last signoff runs in build/signoff; the outputs are committed.
.PHONY: datasheet
datasheet:
	$(PYTHON) benches/plots.py --runs build/signoff/lemcds/spec --out doc/figures
	$(PYTHON) benches/results_table.py

clean:
	rm -rf build
