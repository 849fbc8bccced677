CELLS := clockgen bias ota bootsw tgate dac adder quantizer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
RTL := rtl/baceld_logic.sv rtl/baceld_logic_cosim.sv
COSIM := build/cosim/baceld_logic_cosim.so
CONFIG := signoff/baceld.toml
GDS := build/layout/quantizer.gds build/layout/ota.gds
EXTRACTED := build/extracted/ota_merged.spice
CORNERS := tt,slow_cold,slow_hot,fast_cold
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
VIN ?= 0.5
CORNER ?= tt

.PHONY: all netlist cosim setup typical corners cal-mc sndr flow transfer test check signoff layout layout-pictures crossings plots clean

all: netlist cosim $(GDS) $(EXTRACTED)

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
# signoff sim exits non-zero when any row of the bench misses at the chosen input, so these targets pass
# when every run printed its bitstream mean.
typical: setup all
	@mkdir -p build
	signoff sim $(CONFIG) modulator --corner tt --at vin=$(VIN) | tee build/typical.log
	@test "$$(grep -c 'bitstream_mean=' build/typical.log)" -eq 1

corners: setup all
	@mkdir -p build
	signoff sim $(CONFIG) modulator --corner $(CORNERS) --at vin=$(VIN) | tee build/corners.log
	@test "$$(grep -c 'bitstream_mean=' build/corners.log)" -eq 4

cal-mc: all
	signoff sim $(CONFIG) calibration --corner $(CORNERS)

# The model's own printout, with the block parameters it took and its noise estimate, is in the command log.
sndr: setup all
	signoff sim $(CONFIG) sndr --corner $(CORNER) --samples 0
	@cat build/signoff/baceld.sim.sndr/spec/sndr/$(CORNER)/command.log

flow: all
	signoff sim $(CONFIG) flow --corner tt

# DATASHEET
# The DC transfer is a sweep of the whole modulator at tt outside CI. The plots read it and the run folders
# that make signoff leaves.
TRANSFER := -0.75,-0.5,-0.25,0,0.25,0.5,0.75

transfer: setup all
	signoff sim $(CONFIG) modulator --corner tt --samples 0 --at vin=$(TRANSFER) | tee build/transfer.log

plots: setup
	python3 doc/plots.py

test:
	python3 -m pytest -q tests

# The drawn blocks' configurations run one after the other beside the models configuration, so their runs fill
# the cores that the long whole-modulator runs leave idle. Each ends on its own verdict line.
signoff: all
	@mkdir -p build
	@rm -f build/quantizer-signoff.status build/ota-signoff.status
	@(signoff run signoff/quantizer.toml > build/quantizer-signoff.log 2>&1; echo $$? > build/quantizer-signoff.status; \
	  signoff run signoff/ota.toml > build/ota-signoff.log 2>&1; echo $$? > build/ota-signoff.status) & drawn=$$!; \
	signoff run $(CONFIG); models=$$?; \
	wait $$drawn; \
	cat build/quantizer-signoff.log build/ota-signoff.log; \
	test $$models -eq 0 && test "$$(cat build/quantizer-signoff.status)" = 0 && test "$$(cat build/ota-signoff.status)" = 0

check: setup all test signoff

# Each block's shortest bench at the crossings of supply, temperature, process and passives, outside CI.
crossings: all
	python3 crossings/run.py

# LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The two drawn blocks are signed off one after the other, each ending on its own verdict and area line.
layout: all
	signoff run signoff/quantizer.toml; quantizer=$$?; \
	signoff run signoff/ota.toml; ota=$$?; \
	grep -h " um2$$" build/layout/magic.log build/layout/ota.log; \
	test $$quantizer -eq 0 && test $$ota -eq 0

# Magic exits 0 even when the script stops on an error, so the area line that ends the log is checked.
build/layout/quantizer.gds: layout/quantizer.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/quantizer.tcl > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; false)
	@grep -q "^quantizer .* um2" build/layout/magic.log || (tail -20 build/layout/magic.log; false)

build/layout/ota.gds: layout/ota.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/ota.tcl > build/layout/ota.log 2>&1 || (tail -20 build/layout/ota.log; false)
	@grep -q "^ota .* um2" build/layout/ota.log || (tail -20 build/layout/ota.log; false)

# The OTA is simulated from Magic's extraction with its parallel fingers merged, as the schematic has them.
$(EXTRACTED): build/layout/ota.gds build/netlist/ota.spice layout/merge_fingers.py
	signoff extract signoff/ota.toml ota -D merged= --out build/extract
	python3 layout/merge_fingers.py build/extracted/ota.spice $@

layout-pictures: $(GDS)
	$(PYTHON_EXE) layout/picture.py

clean:
	rm -rf build
