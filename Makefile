CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: run test unit signoff pending layout layout-png ctrl-png cosim datasheet gm-over-i crossings loop-step clean

# whole circuit at tt, code 128 in each range, with a plot of the outputs
run: layout
	signoff sim signoff/oveq.toml midband --corner tt --at range_hi=0,1
	$(PYTHON) python/plot_outputs.py build/signoff/oveq.sim.midband/spec/midband build/midband_outputs.png

test:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory unit && \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; \
	echo "wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# drawn wien core, written to build/layout/wien_core.gds
layout:
	$(LAYOUT_PYTHON) layout/wien_core.py

layout-png: layout
	$(LAYOUT_PYTHON) layout/wien_core_png.py build/layout/wien_core.gds doc/wien_core_layout.png

# gm / i of the r2 devices on the schematic, at code 0 and 255, each corner and temperature
gm-over-i:
	@for corner in tt slow fast; do signoff sim signoff/oveq.toml gm_over_i --schematic --corner $$corner --at code=0,255 --at temp=0,70 || exit 1; done

# search logic through the stock flow into build/flow, rendered to doc/oveq_ctrl_layout.png
ctrl-png:
	flow/run.sh
	$(LAYOUT_PYTHON) flow/layout_png.py build/flow/results/sky130hd/oveq_ctrl/base/6_final.gds doc/oveq_ctrl_layout.png

# the search logic as a d_cosim model for the top level's ngspice runs
COSIM := build/sv/oveq_ctrl_cosim.so

cosim: $(COSIM)

$(COSIM): sv/oveq_ctrl.sv sv/oveq_ctrl_cosim.v
	rm -rf build/sv && mkdir -p build/sv
	cd build/sv && ngspice vlnggen -- -Wno-fatal ../../sv/oveq_ctrl.sv ../../sv/oveq_ctrl_cosim.v > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $@

signoff: layout cosim
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# each block's shortest bench at the corner crossings, outside CI
crossings:
	benches/crossings.sh

# amplitude loop response to a 10 % step of iref, plotted to doc/iref_step.png, outside CI
loop-step:
	benches/loop_step.sh

# datasheet table and plots from the last signoff run of signoff/oveq.toml
datasheet:
	$(PYTHON) python/datasheet_table.py
	$(PYTHON) python/plot_datasheet.py

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
