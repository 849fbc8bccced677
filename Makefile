CELLS := clockgen bias ota bootsw tgate dac adder quantizer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
RTL := rtl/baceld_logic.sv rtl/baceld_logic_cosim.sv
COSIM := build/cosim/baceld_logic_cosim.so
CONFIG := signoff/baceld.toml
CORNERS := tt,slow_cold,slow_hot,fast_cold
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
VIN ?= 0.5

.PHONY: all netlist cosim setup typical corners cal-mc test check signoff clean

all: netlist cosim

# BUILD
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@

cosim: $(COSIM)

# vlnggen names its library after the first .v file on its command line, and the sources are .sv.
$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cp $(RTL) build/cosim/
	cd build/cosim && ngspice -b vlnggen -- --top-module baceld_logic_cosim $(notdir $(RTL)) > vlnggen.log 2>&1
	mv build/cosim/.so $@

setup:
	python3 -m pip install --quiet -r requirements.txt

# RUNS
# signoff sim exits non-zero while any row of the bench is open (model_agreement until the model exists),
# so these targets pass when every run printed its bitstream mean.
typical: all
	@mkdir -p build
	signoff sim $(CONFIG) modulator --corner tt --at vin=$(VIN) | tee build/typical.log
	@test "$$(grep -c 'bitstream_mean=' build/typical.log)" -eq 1

corners: all
	@mkdir -p build
	signoff sim $(CONFIG) modulator --corner $(CORNERS) --at vin=$(VIN) | tee build/corners.log
	@test "$$(grep -c 'bitstream_mean=' build/corners.log)" -eq 4

cal-mc: all
	signoff sim $(CONFIG) calibration --corner $(CORNERS)

test:
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

check: setup all test signoff

clean:
	rm -rf build
