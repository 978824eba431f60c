# Shurra build, simulation and checks (targets in README.md)

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := cascode bias_mirror cascode_bias ref_mirror ref_mirror_hp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# the amplifier's variant (signoff/shurra.toml's variable): base, or hp for
# the output pair; records of hp carry the suffix _hp
VARIANT ?= base
SHURRA := signoff sim signoff/shurra.toml -D variant=$(VARIANT)
RUNS := build/signoff/shurra-$(VARIANT)
SUFFIX := $(if $(filter base,$(VARIANT)),,_$(VARIANT))

.PHONY: netlist model layout extract plots sim test check loadpull tune factors crossings mismatch ground kick stress rugged supply touchstone fit amam twotone clean

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist -N $*.spice $<
	test -s $@

# behavioural model, loaded by every simulation through [spice] osdi
model: build/model/shurra.osdi

build/model/shurra.osdi: model/shurra.va
	mkdir -p build/model
	openvaf $< -o $@
	test -s $@

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/pa_core.gds

# The drawing takes its straps' widths and via counts from the current
# table, and writes the line and return inductances of what it drew for the
# benches beside the GDS
build/layout/pa_core.gds: layout/pa_core.tcl layout/device.py layout/currents.tcl netlist/pa_core.spice
	mkdir -p build/layout
	# a Magic run that stops part way must not leave the last layout behind
	rm -f $@ build/layout/pa_core.wires.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pa_core.tcl > build/layout/magic.log 2>&1
	test -s $@ || { tail -20 build/layout/magic.log; exit 1; }
	test -s build/layout/pa_core.wires.spice || { echo "no build/layout/pa_core.wires.spice"; exit 1; }

# Magic's extraction through signoff, its parallel MOS fingers merged into
# multi-finger devices and the substrate's spreading resistance put under
# each net's substrate capacitance: the netlist the whole amplifier's
# benches simulate
extract: build/extracted/pa_core.bench.spice

build/extracted/pa_core.bench.spice: build/layout/pa_core.gds scripts/merge_fingers.tcl scripts/substrate.tcl $(NETLISTS)
	signoff extract signoff/pa_core.toml pa_core
	tclsh scripts/merge_fingers.tcl build/extracted/pa_core.spice build/extracted/pa_core.merged.spice
	tclsh scripts/substrate.tcl vsub build/extracted/pa_core.merged.spice $@

# doc/s21.png needs make touchstone first, and doc/amam.png the AM-AM
# records in build/amam
plots: build/layout/pa_core.gds
	klayout -zz -rd gds=build/layout/pa_core.gds -rd png=doc/layout.png -r layout/plot.py
	gnuplot -c scripts/s21.gp build/touchstone doc/s21.png
	gnuplot -c scripts/amam.gp build/amam doc/amam.png

SIM_BENCHES := sparam compression idle model

sim: netlist model extract
	for bench in $(SIM_BENCHES); do \
	    $(SHURRA) $$bench --corner tt --samples 0 || exit 1; \
	done
	@echo
	@echo "Shurra, variant $(VARIANT), at typical; model_p1db compares the behavioural model with it (make sim)"
	@cat $(SIM_BENCHES:%=$(RUNS).sim.%/spec/table.md) | grep -v '^|---' | awk 'NR == 1 || !/^\| Row/'

# stage 3's load-pull, or each half's for the high-power variant
LOADPULL_DIRS := $(if $(filter base,$(VARIANT)),.,half3 half4)

loadpull: netlist model extract
	$(SHURRA) loadpull --corner slow_cold
	for dir in $(LOADPULL_DIRS); do \
	    echo "# $$dir"; tclsh scripts/loadpull.tcl $(RUNS).sim.loadpull/spec/loadpull/slow_cold/$$dir || exit 1; \
	done > build/loadpull$(SUFFIX).part
	mv build/loadpull$(SUFFIX).part build/loadpull$(SUFFIX).txt
	cat build/loadpull$(SUFFIX).txt

mismatch: netlist model extract
	mkdir -p build
	$(SHURRA) idle --corner tt --samples 200 > build/mismatch$(SUFFIX).log
	tclsh scripts/mismatch.tcl $(RUNS).sim.idle/spec/values.csv pdc_mismatch > build/mismatch$(SUFFIX).txt
	cat build/mismatch$(SUFFIX).txt

kick: netlist model extract
	$(SHURRA) kick --corner fast_cold --samples 0

# Ground returns swept on the sparam bench at every corner: the return both
# ports' pad grounds share, then each stage's device and decoupling joints
# (the other at the bench's own)
CORNERS := tt slow_cold slow_hot fast_cold fast_hot
comma := ,
GROUND_STEPS := 0,0.1p,0.2p,0.3p,0.4p,0.5p,0.7p,1p,1.5p,2p,3p,5p,7p,10p,15p,20p,30p,40p,50p
RETURN_STEPS := 0,1p,2p,3p,4p,5p,6p,7p,8p,10p,12p,15p,20p

ground: netlist model extract
	mkdir -p build
	# signoff sim exits 1 once a swept return breaks a row, which is the
	# point of the sweep; the script then insists on every step of the sweep
	for corner in $(CORNERS); do \
	    $(SHURRA) sparam --corner $$corner --samples 0 -j 4 --at lshared=$(GROUND_STEPS) \
	        --out build/signoff/ground > build/ground.$$corner.log; \
	    tclsh scripts/ground.tcl build/signoff/ground/spec/values.csv $$corner $(words $(subst $(comma), ,$(GROUND_STEPS))) || exit 1; \
	done > build/ground.part
	for corner in $(CORNERS); do \
	    for return in ldevice ldecap; do \
	        $(SHURRA) sparam --corner $$corner --samples 0 -j 4 --at $$return=$(RETURN_STEPS) \
	            --out build/signoff/ground > build/ground.$$corner.$$return.log; \
	        tclsh scripts/ground.tcl build/signoff/ground/spec/values.csv $$corner $(words $(subst $(comma), ,$(RETURN_STEPS))) $$return || exit 1; \
	    done; \
	done >> build/ground.part
	mv build/ground.part build/ground.txt
	cat build/ground.txt

# HBT stress over a long hold at every corner. Each corner runs in its own
# run folder (--out), so the five can run side by side. The base variant's
# path currents go to layout/stress_currents.txt, the committed record that
# the drawing's current table is held to (tests/current.test); the
# high-power core is not drawn yet, so its record is the table alone.
STRESS_HOLD_NS := 30

stress: netlist model extract
	mkdir -p build
	rm -rf $(CORNERS:%=build/signoff/stress$(SUFFIX).%)
	# the runs go side by side in the background, where their exit codes
	# are not read, so the script is what insists on every corner's figures
	for corner in $(CORNERS); do \
	    $(SHURRA) stress --corner $$corner --samples 0 --at hold=$(STRESS_HOLD_NS)n \
	        --out build/signoff/stress$(SUFFIX).$$corner > build/stress$(SUFFIX).$$corner.log 2>&1 & \
	done; \
	wait
ifeq ($(VARIANT),base)
	tclsh scripts/stress.tcl -currents layout/stress_currents.txt $(STRESS_HOLD_NS) $(foreach corner,$(CORNERS),$(corner) build/signoff/stress.$(corner)/spec/stress/*/run.log) > build/stress.part
	mv build/stress.part build/stress.txt
	cat build/stress.txt
	# the drawing's current table against the record just written
	tclsh scripts/currents.tcl > build/currents.txt || { cat build/currents.txt; exit 1; }
	head -6 build/currents.txt
else
	tclsh scripts/stress.tcl $(STRESS_HOLD_NS) $(foreach corner,$(CORNERS),$(corner) build/signoff/stress$(SUFFIX).$(corner)/spec/stress/*/run.log) > build/stress.part
	mv build/stress.part build/stress$(SUFFIX).txt
	cat build/stress$(SUFFIX).txt
endif

# The rated input into a 3:1 load (reflection 0.5) at eight phases at the
# fast corners, held 8 ns as the stress rows are; into such a load Q2 may
# pass its ratings, which is what the record is for, so signoff sim's exit
# code is not read and the script insists on all sixteen runs
RUGGED_PHASES := 0,45,90,135,180,225,270,315

rugged: netlist model extract
	mkdir -p build
	rm -rf build/signoff/rugged$(SUFFIX)
	-$(SHURRA) stress --corner fast_cold,fast_hot --samples 0 -j 8 \
	    --at load_gamma=0.5 --at load_phase=$(RUGGED_PHASES) --out build/signoff/rugged$(SUFFIX) > build/rugged$(SUFFIX).log 2>&1
	test `ls build/signoff/rugged$(SUFFIX)/spec/stress/*/run.log | wc -l` -eq 16 || { echo "not 16 ruggedness runs"; exit 1; }
	tclsh scripts/rugged.tcl build/signoff/rugged$(SUFFIX)/spec/stress/*/run.log > build/rugged.part
	mv build/rugged.part build/rugged$(SUFFIX).txt
	cat build/rugged$(SUFFIX).txt

# Saturated output and PAE at typical from the supply's low end to its high
# end (the compression bench with VCC at 2.3, 2.5 and 2.7 V)
SUPPLIES := 2.3,2.5,2.7

supply: netlist model extract
	mkdir -p build
	rm -rf build/signoff/supply$(SUFFIX)
	$(SHURRA) compression --corner tt --samples 0 -j 3 --at vdd=$(SUPPLIES) --out build/signoff/supply$(SUFFIX) > build/supply$(SUFFIX).log
	for vdd in $(subst $(comma), ,$(SUPPLIES)); do \
	    log=`ls build/signoff/supply$(SUFFIX)/spec/compression/tt_vdd_$$vdd/run.log`; \
	    psat=`sed -n 's/^psat_dbm = //p' $$log`; pae=`sed -n 's/^pae_pct = //p' $$log`; \
	    test -n "$$psat" && test -n "$$pae" || { echo "$$log: no psat_dbm or pae_pct"; exit 1; }; \
	    echo "vdd $$vdd V: psat $$psat dBm, peak PAE $$pae %"; \
	done > build/supply$(SUFFIX).part
	mv build/supply$(SUFFIX).part build/supply$(SUFFIX).txt
	cat build/supply$(SUFFIX).txt

# S-parameters at every corner as Touchstone files (build/touchstone), from
# the wrs2p in benches/sparam.sp
empty :=
space := $(empty) $(empty)

touchstone: netlist model extract
	rm -rf build/touchstone$(SUFFIX)
	$(SHURRA) sparam --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 5 --out build/signoff/touchstone$(SUFFIX)
	mkdir -p build/touchstone$(SUFFIX)
	for corner in $(CORNERS); do \
	    file=build/signoff/touchstone$(SUFFIX)/spec/sparam/$$corner/shurra.s2p; \
	    grep -qx '# Hz S RI R 50' $$file || { echo "$$file: no '# Hz S RI R 50' option line"; exit 1; }; \
	    test `grep -c '^ *[0-9]' $$file` -eq 437 || { echo "$$file: not 437 frequencies"; exit 1; }; \
	    cp $$file build/touchstone$(SUFFIX)/shurra$(SUFFIX)_$$corner.s2p; \
	done
	ls -l build/touchstone$(SUFFIX)

# corners outside the sign-off, named in sweeps/corners.toml, in run folders
# of their own (--out): the configuration takes its name from
# signoff/shurra.toml, whose run folders it would otherwise share
SWEEPS := sweeps/corners.toml
sweep_corners = $(shell sed -n 's/^name = "\($(1)[a-z0-9_]*\)"/\1/p' $(SWEEPS))

factors: netlist model extract
	mkdir -p build
	for corner in tt $(call sweep_corners,f_); do \
	    signoff sim $(SWEEPS) sparam --corner $$corner --samples 0 --out build/signoff/factors | grep "^sparam $$corner:" || exit 1; \
	done > build/factors.txt
	cat build/factors.txt

crossings: netlist model extract
	mkdir -p build
	for corner in $(call sweep_corners,x_); do \
	    for bench in sparam idle; do \
	        signoff sim $(SWEEPS) $$bench --corner $$corner --samples 0 --out build/signoff/crossings | grep "^$$bench $$corner:" || exit 1; \
	    done; \
	done > build/crossings.txt
	cat build/crossings.txt

# scripts/tune.tcl runs as the tune bench on the pa_core netlist signoff hands
# it, and writes the whole networks file into its run folder
tune: netlist model extract
	signoff sim signoff/shurra.toml tune --corner tt --samples 0
	cp build/signoff/shurra-base.sim.tune/spec/tune/tt/networks.spice netlist/networks.spice

test: netlist model
	tclsh tests/all.tcl

check: netlist model extract test
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	signoff run signoff/shurra.toml -D variant=hp
	@echo "signoff/pending:"
	@cat signoff/pending

# the model fitted at every corner, gathered for system simulation
fit: netlist model extract
	rm -rf build/signoff/fit$(SUFFIX)
	$(SHURRA) model --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 5 --out build/signoff/fit$(SUFFIX) > build/fit$(SUFFIX).txt || { cat build/fit$(SUFFIX).txt; exit 1; }
	cat build/fit$(SUFFIX).txt
	tclsh scripts/corners.tcl $(foreach corner,$(CORNERS),build/signoff/fit$(SUFFIX)/spec/model/$(corner)/shurra_$(corner).spice) > build/corners.part
	mv build/corners.part model/corners$(SUFFIX).spice

# the fitted model alone, from model/corners$(SUFFIX).spice, at every corner
amam: model
	mkdir -p build
	tclsh scripts/amam.tcl -variant $(VARIANT) > build/amam$(SUFFIX).txt
	cat build/amam$(SUFFIX).txt

twotone: model
	mkdir -p build
	tclsh scripts/twotone.tcl -variant $(VARIANT) > build/twotone$(SUFFIX).txt
	cat build/twotone$(SUFFIX).txt

clean:
	rm -rf build
