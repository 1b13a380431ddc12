# dibber-sar build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)/python

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := sar_bootstrap sar_driver sar_preamp sar_latch
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
COSIM := build/cosim/sar_ctrl_cosim.so
RTL := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
CONFIG := signoff/sar_adc.toml

.PHONY: all netlists cosim sim test pytest signoff records clean

all: netlists cosim

netlists: $(NETLISTS)

# netlist each xschem leaf with the PDK's rc file
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem $<
	@test -s $@

cosim: $(COSIM)

# build the controller for d_cosim; vlnggen takes the base name of the first .v file
$(COSIM): $(RTL)
	@rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/sar_ctrl_cosim.sv build/cosim/sar_ctrl_cosim.v
	cp rtl/sar_ctrl.sv build/cosim/sar_ctrl.v
	cd build/cosim && ngspice vlnggen sar_ctrl_cosim.v sar_ctrl.v > vlnggen.log 2>&1
	@test -s $@ || (tail -20 build/cosim/vlnggen.log; false)

# run the main transient at typical and print the codes
sim: all
	signoff sim $(CONFIG) dc --corner tt

pytest:
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

test: all pytest signoff
	@echo "Pending rows:"
	@cat signoff/pending

clean:
	rm -rf build
