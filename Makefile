# incline-hold build and verification
SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG := signoff/incline_hold.toml
BLOCKS := clockgen sampling switch_ron bias ota_core subadc
CORNERS := tt ss_cold ss_hot ff_hot
BLOCK ?= ota_core
BENCH ?= stage_transfer
CORNER ?= tt
RUNS ?= build/signoff/incline_hold/spec
STEP_WAVES := $(foreach corner,$(CORNERS),$(RUNS)/stage_step/$(corner)/stage_step.txt)
LOOP_WAVES := $(RUNS)/loop_dm/tt/loop_dm.txt $(RUNS)/loop_cm/tt/loop_cm_hold.txt $(RUNS)/loop_cm/tt/loop_cm_sample.txt
need_waves = for file in $(1); do test -f $$file || { echo "$@: no $$file, run signoff run $(CONFIG) first" >&2; exit 1; }; done

.PHONY: all requirements test blocks block switch-ron sim plot plot-residue plot-step plot-loops crossings spectra linearity budget converter core-minutes signoff ci clean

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
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 --out build/sim/$(BENCH)_$(CORNER)

# Run the main transient at tt and plot it
plot: requirements layout
	signoff sim $(CONFIG) stage_transfer --corner tt --samples 0 --out build/plot
	PYTHONPATH=. $(PYTHON) scripts/plot_transfer.py $$(find build/plot -name stage_transfer.txt | head -1) doc/plots/stage_transfer_tt.png

# Run the residue staircase at tt and plot its sawtooth
plot-residue: requirements layout
	signoff sim $(CONFIG) residue_transfer --corner tt --samples 0 --out build/plot-residue
	PYTHONPATH=. $(PYTHON) scripts/plot_residue.py $$(find build/plot-residue -name residue_transfer.txt | head -1) doc/plots/residue_transfer_tt.png

# Plot the step settling of the last signoff at every corner
plot-step: requirements
	@$(call need_waves,$(STEP_WAVES))
	PYTHONPATH=. $(PYTHON) scripts/plot_step.py $(STEP_WAVES) doc/plots/stage_step.png

# Plot the loop gains of the last signoff at tt
plot-loops: requirements
	@$(call need_waves,$(LOOP_WAVES))
	PYTHONPATH=. $(PYTHON) scripts/plot_loops.py doc/plots/loop_gain_tt.png $(LOOP_WAVES)

# Run the model's coherent spectra with supply ripple, from the last sign-off run
spectra: requirements
	$(PYTHON) -m model.spectra --runs $(RUNS) --plot doc/plots/output_spectrum_tt.png

# Run the model's integral nonlinearity, from the last sign-off run
linearity: requirements
	$(PYTHON) -m model.linearity --runs $(RUNS)

# Print the model's error budget, from the last sign-off run
budget: requirements
	$(PYTHON) -m model.budget --runs $(RUNS)

# Run the model's 7-bit converter with this stage's residue mode, from the last sign-off run
# numpy stays on one thread, because its threads slow the settling integration several times over.
converter: requirements
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m model.converter --runs $(RUNS) $(if $(OFFSET_MV),--offset-mv $(OFFSET_MV))

# Count the core-minutes of each bench in the last sign-off run
core-minutes:
	$(PYTHON) scripts/core_minutes.py $(dir $(RUNS))

# Run the crossings of process, supply and temperature, two at a time
crossings: layout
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
signoff: layout
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
