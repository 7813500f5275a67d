PYTHON ?= python3
CONFIG := signoff/alacortexamp.toml
COSIM := build/cosim/cal_sar_cosim.so
RTL := rtl/cal_sar.sv rtl/cal_sar_cosim.sv

.PHONY: all cosim layout layout-plot gmid test signoff tt clean

all: cosim layout

cosim: $(COSIM)

# vlnggen names its library after a .v source, so a .sv pair gives ".so"
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# STAGE 1 LAYOUT
# The feedback cell is compared with copies of the blocks it instantiates without their
# estimated wire loads, since stage 2 keeps those of the pseudo-resistor until it is drawn.
SCHEMATIC_COPIES := $(patsubst ip/%,build/schematic/%,$(wildcard ip/pseudores.spice ip/stage1_dcpath.spice))

layout: $(SCHEMATIC_COPIES)
	$(PYTHON) layout/stage1.py --out build/gds

build/schematic/%.spice: ip/%.spice
	mkdir -p $(@D)
	sed -e '/^\* WIRE LOADS/d' -e '/^XW[0-9]/d' $< > $@

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/stage1_feedback.gds build/gds/ota_fc.gds --out doc/plots/stage1_layout.png

gmid:
	$(PYTHON) -m alacortexamp.gmid --out build/gmid --summary doc/gmid.md

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run $(CONFIG)

# One run of the channel at tt, then its main plots (needs matplotlib). The plots are
# drawn even when a row is missed, and make still returns the run's status.
tt: cosim
	signoff sim $(CONFIG) calibrate function --corner tt --samples 0 --out build/signoff/tt; \
	status=$$?; \
	$(PYTHON) -m alacortexamp.plots --calibrate build/signoff/tt/spec/calibrate/tt \
	    --function build/signoff/tt/spec/function/tt --out doc/plots && exit $$status

clean:
	rm -rf build
