# dibber-sar build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)/python

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := sar_bootstrap sar_driver sar_preamp sar_latch
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
COSIM := build/cosim/sar_ctrl_cosim.so
RTL := rtl/sar_ctrl.sv rtl/sar_clock_gate.sv rtl/sar_ctrl_cosim.sv
SEQUENCE_TB := build/tb/sar_ctrl_sequence.vvp
CONFIG := signoff/sar_adc.toml
PYTHON_EXE ?= python3
LAYOUT := build/layout/sar_cdac.gds
COMPARATOR_LAYOUT := build/layout/sar_preamp.gds build/layout/sar_latch.gds
MODEL := build/model/sar_model
MODEL_SOURCES := rtl/sar_ctrl.sv rtl/sar_clock_gate.sv model/sar_core_model.sv model/sar_model_tb.sv

.PHONY: all netlists cosim model layout layout-image check-sequence sim test pytest signoff signoff-adc signoff-cdac \
  signoff-comparator \
  crossings clean

all: netlists cosim layout model logic flow

netlists: $(NETLISTS)

# netlist each xschem leaf with the PDK's rc file
# xschem writes a leaf's parameters on its .subckt line only where it expands the leaf's symbol, so a leaf with a
# symbol is netlisted below a one-instance wrapper whose pins tie each of its pins to a net of the same name, and
# its own .subckt block is kept. A non-zero exit or any error in xschem's log fails the netlist.
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC)
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D)/wrap $(HOME)/.xschem
	@rm -f $@ $(@D)/$*.log
	@if [ -f xschem/$*.sym ]; then \
	  printf 'v {xschem version=3.4.7 file_version=1.2}\nC {$*.sym} 0 0 0 0 {name=x1}\n' > $(@D)/wrap/$*_wrap.sch; \
	  awk '/^B 5 /{ match($$0, /name=[^ }]*/); name = substr($$0, RSTART + 5, RLENGTH - 5); \
	    pin = $$0 ~ /dir=out/ ? "opin" : "ipin"; \
	    printf "C {%s.sym} %g %g 0 0 {name=p%d lab=%s}\n", pin, ($$3 + $$5) / 2, ($$4 + $$6) / 2, ++count, name }' \
	    xschem/$*.sym >> $(@D)/wrap/$*_wrap.sch; \
	  echo "xschem: netlisting $* through its symbol"; \
	  XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem $(XSCHEM) -l $(CURDIR)/$(@D)/$*.log -o $(CURDIR)/build/xschem/wrap \
	    $(CURDIR)/$(@D)/wrap/$*_wrap.sch > /dev/null || (cat $(@D)/$*.log; false); \
	  awk '/^\.subckt $* /{keep=1} keep{print} keep && /^\.ends/{exit}' $(@D)/wrap/$*_wrap.spice > $@; \
	else \
	  $(XSCHEM) -l $(CURDIR)/$(@D)/$*.log -o $(CURDIR)/build/xschem $< > /dev/null || (cat $(@D)/$*.log; false); \
	fi
	@if grep -i error $(@D)/$*.log; then rm -f $@; false; fi
	@test -s $@

cosim: $(COSIM)

# build the controller for d_cosim; vlnggen takes the base name of the first .v file
$(COSIM): $(RTL)
	@rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/sar_ctrl_cosim.sv build/cosim/sar_ctrl_cosim.v
	cp rtl/sar_ctrl.sv build/cosim/sar_ctrl.v
	cp rtl/sar_clock_gate.sv build/cosim/sar_clock_gate.v
	cd build/cosim && ngspice vlnggen sar_ctrl_cosim.v sar_ctrl.v sar_clock_gate.v > vlnggen.log 2>&1
	@test -s $@ || (tail -20 build/cosim/vlnggen.log; false)

# build the real-number model bench
# Leave out -march=native, because gcc 12.2 miscompiles under it on some hosts.
model: $(MODEL)

$(MODEL): $(MODEL_SOURCES)
	@rm -rf build/model && mkdir -p build/model
	verilator --binary -O3 --timescale 1ns/1ps --top-module sar_model_tb --build-jobs 2 -CFLAGS -O2 \
	  -Mdir build/model/obj -o sar_model $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
	  || (tail -20 build/model/verilator.log; false)
	cp build/model/obj/sar_model $@

# draw the capacitor array and the comparator; the scripts need the klayout module
layout: $(LAYOUT) $(COMPARATOR_LAYOUT)

$(LAYOUT): layout/sar_cdac.py python/sar_analysis/parts.py
	$(PYTHON_EXE) layout/sar_cdac.py --output $@

# one run of the script draws both leaves of the comparator
$(COMPARATOR_LAYOUT) &: layout/sar_comparator.py
	$(PYTHON_EXE) layout/sar_comparator.py --output build/layout

# redraw the committed pictures of the array and the comparator
layout-image: $(LAYOUT) $(COMPARATOR_LAYOUT)
	python3 tools/plot_layout.py $(LAYOUT) doc/img/sar_cdac_layout.png
	python3 tools/plot_comparator.py $(COMPARATOR_LAYOUT) doc/img/sar_comparator_layout.png

# convert every mid-code input of the controller against an ideal array in Icarus
check-sequence: $(SEQUENCE_TB)
	vvp -n $<

$(SEQUENCE_TB): rtl/sar_ctrl.sv rtl/sar_clock_gate.sv rtl/tb/sar_ctrl_sequence_tb.sv rtl/tb/sar_array.svh
	@mkdir -p $(@D)
	iverilog -g2012 -I rtl/tb -o $@ $(filter %.sv,$^)

# build the controller's logic bench around the model (Verilator) and its reset test (Icarus)
LOGIC_RTL := $(filter-out rtl/sar_ctrl_cosim.sv,$(RTL))
LOGIC_TB := build/logic/sar_ctrl_logic
RESET_TB := build/logic/sar_ctrl_reset.vvp
.PHONY: logic
logic: $(LOGIC_TB) $(RESET_TB)

$(LOGIC_TB): $(LOGIC_RTL) model/sar_core_model.sv rtl/tb/sar_ctrl_logic_tb.sv
	@rm -rf build/logic/obj && mkdir -p build/logic
	verilator --binary -O3 --timescale 1ns/1ps --top-module sar_ctrl_logic_tb --build-jobs 2 -CFLAGS -O2 \
	  -Mdir build/logic/obj -o sar_ctrl_logic $^ > build/logic/verilator.log 2>&1 \
	  || (tail -20 build/logic/verilator.log; false)
	cp build/logic/obj/sar_ctrl_logic $@

$(RESET_TB): $(LOGIC_RTL) rtl/tb/sar_ctrl_reset_tb.sv rtl/tb/sar_array.svh
	@mkdir -p $(@D)
	iverilog -g2012 -I rtl/tb -o $@ $(filter %.sv,$^)

# run the main transient at typical and print the codes
sim: all
	signoff sim $(CONFIG) dc --corner tt

pytest:
	python3 -m pytest -q tests

signoff: signoff-adc signoff-cdac signoff-comparator

signoff-adc: all
	signoff run $(CONFIG)

signoff-cdac: all
	signoff run signoff/sar_cdac.toml

signoff-comparator: all
	signoff run signoff/sar_comparator.toml

# run the shortest bench of each block and the dc bench at the crossings of the ranges, outside CI
# The comparator benches run at ss, 1.08 V and 85 C as well, where its decision takes longest.
CROSSING_BENCHES := dac_step comparator_offset bootstrap_stress dc
CROSSINGS := ss_1v32 ff_1v08 ss_passives_fast ff_passives_slow
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=build/crossings/$(bench).%.log)) \
  build/crossings/comparator_offset.ss_hot.log build/crossings/comparator_noise.ss_hot.log
crossings: all
	$(MAKE) $(CROSSING_LOGS)
	@cat $(CROSSING_LOGS) | grep -E '^[a-z_]+ [a-z_0-9]+[:,]|^row '

# each run has its own folder, so that runs of one bench can go side by side
crossing_args = $(if $(filter ss_1v32,$(1)),$(CONFIG) $(2) --corner ss_cold --at vdd=1.32,\
  $(if $(filter ff_1v08,$(1)),$(CONFIG) $(2) --corner ff_hot --at vdd=1.08,sweeps/crossings.toml $(2) --corner $(1)))
build/crossings/%.log: FORCE
	@mkdir -p $(@D)
	@echo "crossings: $(basename $*) at $(subst .,,$(suffix $*))"
	signoff sim $(call crossing_args,$(subst .,,$(suffix $*)),$(basename $*)) --samples 0 -j 1 \
	  --out build/crossings/$* > $@ 2>&1 || (tail -5 $@; false)

FORCE:

# route the controller through the kit's stock OpenROAD flow
FLOW_ODB := build/flow/results/ihp-sg13g2/sar_ctrl/base/6_final.odb
FLOW_SOURCES := rtl/sar_ctrl.sv $(wildcard flow/*.v flow/*.sdc flow/*.mk flow/*.tcl flow/*.sh)
.PHONY: flow
flow: $(FLOW_ODB)

$(FLOW_ODB): $(FLOW_SOURCES)
	@rm -rf build/flow && mkdir -p build/flow
	@echo "flow: routing sar_ctrl in build/flow"
	flow/run_flow.sh > build/flow/flow.log 2>&1 || (tail -30 build/flow/flow.log; false)
	@test -s $@

# the routed controller's power at typical from eight frames in Icarus, in both readings of the Liberty
.PHONY: controller-power
controller-power: $(FLOW_ODB)
	python3 -m sar_analysis.controller_power --out build/power

# Build, then run the checks side by side, each one's output kept together. The converter's sign-off takes most
# of the time, and the others fit beside it on 8 cores.
test:
	$(MAKE) --no-print-directory -j 4 all
	$(MAKE) --no-print-directory -j 6 --output-sync=target check-sequence pytest signoff-adc signoff-cdac \
	  signoff-comparator
	@echo "Pending rows:"
	@cat signoff/pending

clean:
	rm -rf build

# draw the datasheet's plots into doc/img, each from a run under build/plots, outside CI
# A run is made once and kept beside its log; delete the log to run the bench again.
MODEL_RUN ?= build/plots/model_tt
NOISE_RUN ?= build/plots/noise
DC_RUN ?= build/plots/dc_tt
NOISE_CORNERS := tt ss_cold ff_hot
plot_sim = mkdir -p $(@D) && signoff sim $(CONFIG) $(1) --corner $(2) --samples 0 -j 1 --out $(3) > $@.part 2>&1 && mv $@.part $@ \
  || (tail -5 $@.part; false)
.PHONY: plots plot-model plot-noise plot-conversion
plots: plot-model plot-noise plot-conversion layout-image

plot-model: $(MODEL) $(MODEL_RUN).log
	python3 tools/plot_model.py $(MODEL_RUN) doc/img

plot-noise: $(NOISE_CORNERS:%=$(NOISE_RUN)/%.log)
	python3 tools/plot_noise.py $(NOISE_RUN) doc/img/comparator_noise_cm.png --corners $(NOISE_CORNERS)

plot-conversion: $(DC_RUN).log
	python3 tools/plot_conversion.py $(DC_RUN)/spec/dc/tt/dc_record.txt 0 doc/img/conversion_tt.png \
	  --title "Top plates of frame 0, extracted array and schematic core, dc bench at tt ($(DC_RUN))"

$(MODEL_RUN).log: | netlists layout model
	$(call plot_sim,model,tt,$(MODEL_RUN))

$(NOISE_RUN)/%.log: | netlists
	$(call plot_sim,comparator_noise,$*,$(NOISE_RUN)/$*)

$(DC_RUN).log: | all
	$(call plot_sim,dc,tt,$(DC_RUN))

# run the sine and the switch's distortion at the slow and fast corners, outside CI
# A missed row is recorded and the sweep goes on, and a run that gives no figure stops it.
SINE_CORNER_LOGS := $(foreach corner,ss_cold ff_hot,build/sine_corners/sine.$(corner).log \
  build/sine_corners/bootstrap_distortion.$(corner).log)
.PHONY: sine-corners
sine-corners: all
	$(MAKE) $(SINE_CORNER_LOGS)
	@cat $(SINE_CORNER_LOGS) | grep -E '^[a-z_]+ [a-z_0-9]+[:,]|^row '

build/sine_corners/%.log: FORCE
	@mkdir -p $(@D)
	@echo "sine-corners: $(basename $*) at $(subst .,,$(suffix $*))"
	signoff sim $(CONFIG) $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 -j 1 \
	  --out build/sine_corners/$* > $@ 2>&1 || grep -q '^row .*, missed' $@ || (tail -5 $@; false)

# run the core in plain mode and in standby at typical and print its power and codes, outside CI
.PHONY: mode-power
mode-power: all
	@mkdir -p build
	signoff sim $(CONFIG) mode_power --corner tt --samples 0 -j 1 --out build/mode_power > build/mode_power.log 2>&1 \
	  || (tail -5 build/mode_power.log; false)
	@grep -E '^(plain|standby)_[a-z_]+ *= |^code_f[0-9] = ' build/mode_power/spec/mode_power/tt/run.log

# the routed controller's power from ngspice on the kit's cell netlists, beside OpenSTA's, outside CI
.PHONY: controller-spice
controller-spice: $(FLOW_ODB)
	python3 -m sar_analysis.controller_spice
