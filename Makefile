# Yucsaw clock synthesiser: netlists, benches, tests and sign-off

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlist loop loop-transistor test pytest signoff crossings plots phase-noise bias-kick estimates clean rtl

all: netlist

netlist: $(NETLISTS) build/osc_stress.spice

# the oscillator bench saves the nodes of every rated device for its stress margin
build/osc_stress.spice: benches/osc.sp benches/stress.py $(NETLISTS)
	$(PYTHON) benches/stress.py --deck benches/osc.sp --netlist $(NETLISTS) > $@ || { rm -f $@; exit 1; }

# xschem exits 1 with no netlist where HOME has no .xschem, so it gets a home of its own
build/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xhome/.xschem
	HOME=$(CURDIR)/build/xhome xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

loop: netlist
	signoff sim signoff/yucsaw.toml loop --corner typical

# the whole loop on transistors for 40 reference cycles after the phase step, at the three corners, outside CI:
# it ends inside the zero's tail, and running it until the tail has settled would take over 30 minutes a corner
TRANSISTOR_CORNERS := typical,slow,fast
loop-transistor: netlist
	printf '%s\n' 'include = "signoff/yucsaw.toml"' 'name = "yucsaw_transistor"' '[[bench]]' \
	  'name = "transistor"' 'command = "python3 benches/loop.py --route transistor"' 'cell = [$(NOISE_CELLS)]' \
	  'minutes = 90' > build/transistor.toml
	signoff sim -j 3 --samples 0 build/transistor.toml transistor --corner $(TRANSISTOR_CORNERS)

pytest:
	$(PYTHON) -m pytest -q tests

# wall time and total CPU are printed, since CI must also fit a machine with two cores
signoff: netlist
	$(PYTHON) tools/timed.py signoff run signoff/yucsaw.toml

test: netlist rtl pytest signoff

# each block's shortest bench once at the crossings of the specification's ranges, outside CI;
# a bench runs its corners one after another, since a bench's run folder is reused, each run on one
# core and without the mismatch samples, which would start ten more pump runs a corner
CROSSING_BENCHES := osc pump dividers divide_range buffer
CROSSING_CORNERS := slow_cold fast_hot_low slow_fast_passives fast_slow_passives
crossings: netlist
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  ( for corner in $(CROSSING_CORNERS); do \
	      signoff sim -j 1 --samples 0 benches/crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1 \
	        || echo "$$bench $$corner: run failed (build/crossings/$$bench.$$corner.log)"; \
	    done ) & \
	done; wait
	@grep -h '^[a-z]* [a-z_]*: ' build/crossings/*.log

# bias_gm against 40 mV steps of vint and vprop at the three corners, outside CI; the deck runs through a
# configuration of its own in build/, so that CI's never lists it
KICK_CORNERS := typical,slow,fast
bias-kick: netlist
	printf '%s\n' 'include = "signoff/yucsaw.toml"' 'name = "yucsaw_kick"' '[[bench]]' 'name = "kick"' \
	  'deck = "benches/bias_gm_kick.sp"' > build/kick.toml
	signoff sim -j 3 --samples 0 build/kick.toml kick --corner $(KICK_CORNERS)

# the blocks bench with the random-jitter estimate, at the three corners, outside CI, whose CPU budget it
# overran; a configuration of its own in build/. The corners run in one call, since each call empties its
# folder first; each simulation has one thread.
ESTIMATE_CORNERS := typical,slow,fast
estimates: netlist
	printf '%s\n' 'include = "signoff/yucsaw.toml"' 'name = "yucsaw_estimates"' '[[bench]]' \
	  'name = "estimates"' 'command = "python3 benches/blocks.py --estimates"' 'cell = [$(NOISE_CELLS)]' \
	  'minutes = 40' > build/estimates.toml
	signoff sim -j 3 --samples 0 build/estimates.toml estimates --corner $(ESTIMATE_CORNERS)

# the calibration and lock logic: lint with every warning fatal, synthesis into generic cells, and an area
# estimate on the kit's typical library; a latch anywhere fails the target
RTL := $(wildcard rtl/*.sv)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
AREA_SCRIPT := read_json build/rtl/yucsaw_ctrl.json; dfflibmap -liberty $(STDCELL_LIB); abc -liberty $(STDCELL_LIB); \
  opt_clean; tee -o build/rtl/area.txt stat -liberty $(STDCELL_LIB)
rtl:
	@test -n "$(RTL)" || { echo "no logic sources in rtl/"; exit 1; }
	@mkdir -p build/rtl
	verilator --lint-only -Wall --top-module yucsaw_ctrl $(RTL) > build/rtl/lint.log 2>&1 \
	  || { cat build/rtl/lint.log; exit 1; }
	@! grep -q '%Warning' build/rtl/lint.log || { cat build/rtl/lint.log; exit 1; }
	rm -f build/rtl/stat.txt build/rtl/latches.txt build/rtl/area.txt
	yosys -q -l build/rtl/yosys.log -s rtl/synth.ys
	@grep -q 'cells' build/rtl/stat.txt || { echo "no cell count in build/rtl/stat.txt"; exit 1; }
	@grep -qx '0 objects.' build/rtl/latches.txt \
	  || { echo "latches in the logic, or no latch report:"; cat build/rtl/latches.txt; exit 1; }
	yosys -q -p '$(AREA_SCRIPT)'
	@grep 'Chip area' build/rtl/area.txt || { echo "no area in build/rtl/area.txt"; exit 1; }

clean:
	rm -rf build

# plots from the last sign-off run and the last `make estimates`; needs matplotlib, which CI does not install
plots:
	$(PYTHON) tools/plots.py build/signoff/yucsaw doc/img
	$(PYTHON) tools/plot_noise.py build/signoff/yucsaw_estimates.sim.estimates/spec/estimates/typical/noise_table.json \
	  doc/img/phase_noise_typical.png --run "blocks bench, typical, schematic"

# phase noise by source at typical: the noise bench through a configuration of its own in build/, so
# that CI's never lists it; needs matplotlib
NOISE_CELLS := "bias", "pfd", "cp_prop", "cp_int", "gm_prop", "gm_int", "osc_core", "band_bank", \
  "div2_cml", "cml2cmos", "div_tspc", "buf_cml"
phase-noise: netlist
	printf '%s\n' 'include = "signoff/yucsaw.toml"' 'name = "yucsaw_noise"' '[[bench]]' 'name = "noise"' \
	  'command = "python3 benches/noise.py"' 'cell = [$(NOISE_CELLS)]' 'minutes = 30' > build/noise.toml
	signoff sim build/noise.toml noise --corner typical
	$(PYTHON) tools/plot_noise.py build/signoff/yucsaw_noise.sim.noise/spec/noise/typical/noise_table.json \
	  doc/img/phase_noise_typical.png --run "noise bench, typical, schematic"
