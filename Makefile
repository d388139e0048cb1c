# incline-hold build and verification
SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG := signoff/incline_hold.toml
BLOCKS := clockgen sampling switch_ron bias ota_core
CORNERS := tt ss_cold ss_hot ff_hot
BLOCK ?= ota_core
BENCH ?= stage_transfer
CORNER ?= tt

.PHONY: all requirements test blocks block switch-ron sim plot crossings signoff ci clean

all: test signoff

# Install the Python packages
requirements:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Run the measurement tests
test: requirements
	$(PYTHON) -m pytest -q tests

# Run every block testbench at one corner
blocks:
	@for block in $(BLOCKS); do scripts/run_block.sh $$block $(CORNER) || exit 1; done

# Run one block testbench
block:
	scripts/run_block.sh $(BLOCK) $(CORNER)

# Run the switch on-resistance bench at every corner
switch-ron:
	@for corner in $(CORNERS); do scripts/run_block.sh switch_ron $$corner || exit 1; done

# Run one signoff bench at one corner, without mismatch
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 --out build/sim/$(BENCH)_$(CORNER)

# Run the main transient at tt and plot it
plot: requirements
	signoff sim $(CONFIG) stage_transfer --corner tt --samples 0 --out build/plot
	PYTHONPATH=. $(PYTHON) scripts/plot_transfer.py $$(find build/plot -name stage_transfer.txt | head -1) doc/plots/stage_transfer_tt.png

# Run the crossings of process, supply and temperature, two at a time
crossings:
	$(PYTHON) scripts/crossings.py

.PHONY: layout layout-plot

# Draw the OTA core into build/layout/ota_core.gds
layout:
	mkdir -p build/layout
	rm -f build/layout/ota_core.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(CURDIR)/layout/ota_core.tcl </dev/null
	test -s build/layout/ota_core.gds

# Plot the drawn core
layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/ota_core.gds doc/plots/ota_core_layout.png

# Run the whole signoff
signoff:
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
