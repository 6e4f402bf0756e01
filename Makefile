SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := lintock_trim lintock_ref lintock_ramp lintock_comp lintock_pump lintock_pumpbuf lintock_divider lintock_vco
NETLISTS := $(CELLS:%=build/netlist/%.spice)
RTL := rtl/lintock_ctrl.sv
COSIM := build/cosim/lintock_ctrl_cosim.so
SEQUENCER := build/bench/lintock_bench_cosim.so
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := lintock_ref lintock_ramp lintock_comp lintock_pump

.PHONY: all netlist schematics layout cosim sequencer synth test loop crossings trim_mismatch trim_die trim25 idd25 model_records model_trim plots clean
all: netlist layout cosim sequencer synth

netlist: $(NETLISTS)

# xschem exits 0 without a netlist when runs collide, so the result is checked
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o build/netlist -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no netlist of $*"; rm -f $@; exit 1; }
	@! grep -q "IS MISSING" $@ || { echo "$* uses a symbol that xschem cannot find"; rm -f $@; exit 1; }

build/netlist/lintock_pump.spice: xschem/lintock_pumpbuf.sch
build/netlist/lintock_vco.spice: xschem/lintock_divider.sch

# the trim array is a regular chain typed out by a script; run after changing it
schematics:
	tclsh xschem/gen/trim.tcl xschem/lintock_trim.sch benches/trim_lengths.spice

# layout: one Magic script per drawn cell, run in build/layout, where the kit's device cells land too
layout: build/layout/lintock_core.mag
build/layout/lintock_core.mag: $(DRAWN:%=build/layout/%.mag)
build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -rcfile $(MAGICRC) -dnull -noconsole $(abspath $<) < /dev/null > $*.log 2>&1
	@grep -q '^<< end >>' $@ || { echo "magic wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

# the logic inside ngspice, through d_cosim
cosim: $(COSIM)
$(COSIM): $(RTL) rtl/lintock_ctrl_cosim.v
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen -- --top-module lintock_ctrl_cosim $(abspath $(RTL)) $(abspath rtl/lintock_ctrl_cosim.v) > vlnggen.log 2>&1
	@test -s $@ || { echo "vlnggen made no $@"; cat build/cosim/vlnggen.log; exit 1; }

# the logic with the benches' sequencer, which changes RANGE after LOCK and ends sequenced runs, as one
# d_cosim model: ngspice crashes with two d_cosim instances in one run. vlnggen names the library
# after its first .v source.
sequencer: $(SEQUENCER)
$(SEQUENCER): $(RTL) benches/lintock_sequencer.v benches/lintock_bench_cosim.v
	rm -rf build/bench && mkdir -p build/bench
	cd build/bench && ngspice -b vlnggen -- --top-module lintock_bench_cosim $(abspath $(RTL)) \
	  $(abspath benches/lintock_bench_cosim.v) $(abspath benches/lintock_sequencer.v) > vlnggen.log 2>&1
	@test -s $@ || { echo "vlnggen made no $@"; cat build/bench/vlnggen.log; exit 1; }

# the logic as kit cells, for transistor-level benches
synth: build/synth/lintock_ctrl.spice
build/synth/lintock_ctrl.spice: $(RTL) flow/synth.tcl flow/spice.tcl
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -c flow/synth.tcl -l build/synth/yosys.log > /dev/null
	tclsh flow/spice.tcl build/synth/lintock_ctrl.json $@

# the project's tests: measurement code, then sign-off on every configuration
test: all
	tclsh tests/all.tcl
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

# one whole-loop run at typical, printing the locked frequency
loop: all
	signoff sim signoff/lintock.toml loop --corner tt --at vdd=1.8 --at temp=27

# recorded runs outside CI, each into its own folder under build/sweeps
SWEEPS := signoff/sweeps/lintock_sweeps.toml
CROSSINGS := ss,ff_low,ss_rc_low,ff_rc_high
crossings: all
	signoff sim $(SWEEPS) pumpbuf startup vco ring divider --corner $(CROSSINGS) -j 2 --out build/sweeps/blocks
	signoff sim $(SWEEPS) ramp --corner $(CROSSINGS) --samples 2 -j 2 --out build/sweeps/ramp
	signoff sim $(SWEEPS) loop --corner ss_rc_low --at vdd=1.62 --at temp=-40 --out build/sweeps/loop_ss_rc_low
	signoff sim $(SWEEPS) loop --corner ff_rc_high --at vdd=1.98 --at temp=105 --out build/sweeps/loop_ff_rc_high

trim_mismatch: all
	signoff sim $(SWEEPS) trim_long --corner ss --at vdd=1.8 --at temp=27 --out build/sweeps/trim_long
	signoff sim $(SWEEPS) trim_short --corner ff --at vdd=1.8 --at temp=27 --out build/sweeps/trim_short

# a die between corners: the trim search with the ramp interval 1% long at ss and 1% short at ff
trim_die: all
	signoff sim $(SWEEPS) trim_long1 --corner ss --at vdd=1.8 --at temp=27 --out build/sweeps/trim_long1
	signoff sim $(SWEEPS) trim_short1 --corner ff --at vdd=1.8 --at temp=27 --out build/sweeps/trim_short1

# the trim search in the 25 MHz range alone, at every process corner, and the supply current there
trim25: all
	signoff sim $(SWEEPS) trim25 --corner tt,ss,ff --at vdd=1.8 --at temp=27 -j 3 --out build/sweeps/trim25

idd25: all
	signoff sim $(SWEEPS) idd25 --corner tt --out build/sweeps/idd25

# the model's records of at least 2,000 intervals in lock with decision noise, at each corner in both
# ranges, and its trim search with the ramp interval 5% long at ss and 5% short at ff
model_records: all
	signoff sim $(SWEEPS) model_records --corner tt,ss,ff -j 3 --out build/sweeps/model_records

model_trim: all
	signoff sim $(SWEEPS) model_trim_long --corner ss --at vdd=1.8 --at temp=27 --out build/sweeps/model_trim_long
	signoff sim $(SWEEPS) model_trim_short --corner ff --at vdd=1.8 --at temp=27 --out build/sweeps/model_trim_short

# the datasheet's curves from the last sign-off run of signoff/lintock.toml (make test), drawn by gnuplot
plots: doc/plot_curves.tcl
	command -v gnuplot > /dev/null || apt-get install -y gnuplot-nox
	tclsh doc/plot_curves.tcl build/signoff/lintock/spec doc

# picture of the drawn core for the documents, committed with its generator
doc/lintock_core.png: build/layout/lintock_core.mag doc/plot_layout.py
	cd build/layout && echo 'load lintock_core; gds write lintock_core.gds; quit -noprompt' \
	  | magic -rcfile $(MAGICRC) -dnull -noconsole > gds.log 2>&1
	python3 doc/plot_layout.py build/layout/lintock_core.gds $@ $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

clean:
	rm -rf build
