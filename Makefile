PYTHON ?= python3
CONFIG := signoff/alacortexamp.toml
COSIM := build/cosim/cal_sar_cosim.so
RTL := rtl/cal_sar.sv rtl/cal_sar_cosim.sv

.PHONY: all cosim deps layout layout-plot gmid model model-temp model-record test signoff tt datasheet clean

all: cosim layout model

# Python packages of the scripts, plots and tests, from the package registry
DEPS := build/python-deps.stamp

deps: $(DEPS)

$(DEPS): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

cosim: $(COSIM)

# vlnggen names its library after a .v source, so a .sv pair gives ".so"
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# CHANNEL MODEL
# The model bench compiles its own copy into its run folder, so corners run in parallel.
MODEL := build/model/channel.osdi

model: $(MODEL)

$(MODEL): model/channel.va
	mkdir -p build/model
	openvaf model/channel.va -o $@

# MODEL RUNS
# Too long for CI. Each writes a CSV headed by the command that made it, and a PNG, under
# doc/model, failed runs included. signoff sim returns non-zero for the rows that a
# blocks-only run leaves unmeasured, so its status is not used.
MODEL_TEMPS := 0,10,20,27,40,50,60,70
MODEL_TEMP_RUN := signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot --at temp=$(MODEL_TEMPS) --at blocks_only=1 -j 3 --out build/model/temperature

model-temp: model cosim layout $(DEPS)
	-$(MODEL_TEMP_RUN) > build/model/temperature.log 2>&1
	$(PYTHON) -m alacortexamp.model_runs temperature --runs build/model/temperature --out doc/model \
	    --command "make model-temp: $(MODEL_TEMP_RUN)"

MODEL_BLOCK_RUN := signoff sim $(CONFIG) model --corner tt --at blocks_only=1 --out build/model/record_blocks
MODEL_NOISE_RUN := signoff sim $(CONFIG) calibrate --corner tt --samples 0 -j 3 --out build/model/record_noise

model-record: model cosim layout $(DEPS)
	-$(MODEL_BLOCK_RUN) > build/model/record_blocks.log 2>&1
	-$(MODEL_NOISE_RUN) > build/model/record_noise.log 2>&1
	$(PYTHON) -m alacortexamp.model_runs record --blocks build/model/record_blocks \
	    --noise build/model/record_noise/spec/calibrate/tt/noise.dat --work build/model/record --out doc/model \
	    --command "make model-record: $(MODEL_BLOCK_RUN); $(MODEL_NOISE_RUN); 10 s at 5 kHz, seed 1"

# STAGE 1 LAYOUT
layout: $(DEPS)
	$(PYTHON) layout/stage1.py --out build/gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/stage1_feedback.gds build/gds/ota_fc.gds --out doc/plots/stage1_layout.png

gmid: $(DEPS)
	$(PYTHON) -m alacortexamp.gmid --out build/gmid --summary doc/gmid.md

test: cosim $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	signoff run $(CONFIG)

# One run of the channel at tt, then its main plots. The plots are
# drawn even when a row is missed, and make still returns the run's status.
tt: cosim layout $(DEPS)
	signoff sim $(CONFIG) calibrate function --corner tt --samples 0 --out build/signoff/tt; \
	status=$$?; \
	$(PYTHON) -m alacortexamp.plots --calibrate build/signoff/tt/spec/calibrate/tt \
	    --function build/signoff/tt/spec/function/tt --out doc/plots && exit $$status

# DATASHEET
# Runs outside CI: the corners with stage 1 extracted and as schematic, the mismatch samples,
# the crossings, the calibration trace and the electrode sweep at each corner's code. A run
# that fails leaves its cells as 'no result', so make goes on and the tables show it.
DATASHEET := build/datasheet
DATASHEET_CROSSINGS = $(shell $(PYTHON) -c "from alacortexamp.datasheet import CROSSINGS; print(','.join(CROSSINGS))")

datasheet: cosim layout $(DEPS)
	rm -rf $(DATASHEET)
	-signoff sim $(CONFIG) calibrate function thd psrr startup --samples 0 --out $(DATASHEET)/extracted
	-signoff sim $(CONFIG) calibrate --samples 0 --schematic --out $(DATASHEET)/schematic
	-signoff sim $(CONFIG) calibrate --corner tt --samples 8 --out $(DATASHEET)/mismatch
	-signoff sim bench/dev/crossings.toml calibrate --corner $(DATASHEET_CROSSINGS) --samples 0 --out $(DATASHEET)/crossings
	-signoff sim bench/dev/dev.toml calibrate_trace --corner tt --samples 0 --out $(DATASHEET)/trace
	for corner in tt slow_cold fast_hot; do \
	    code=$$(sed -n 's/^code = \([0-9]*\)$$/\1/p' $(DATASHEET)/extracted/spec/calibrate/$$corner/run.log); \
	    signoff sim bench/dev/dev.toml electrode --corner $$corner --samples 0 --at code=$$code \
	        --out $(DATASHEET)/electrode_runs/$$corner; \
	    mkdir -p $(DATASHEET)/electrode; \
	    ln -sfn ../electrode_runs/$$corner/spec/electrode/$${corner}_code_$$code.0 $(DATASHEET)/electrode/$$corner; \
	done
	$(PYTHON) -m alacortexamp.datasheet $(DATASHEET)
	$(PYTHON) -m alacortexamp.plots --datasheet $(DATASHEET) --out doc/plots

clean:
	rm -rf build
