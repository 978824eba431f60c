# Shurra build, simulation and checks
#   make sim       netlists, S-parameters and compression at typical, results table
#   make check     what CI runs: tests, then signoff run on every configuration
#   make loadpull  stage 3 load-pull at slow_cold (design review R1), table in build/
#   make tune      Nelder-Mead search of the matching networks at typical, into netlist/networks.spice

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := cascode bias_mirror cascode_bias ref_mirror
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: netlist sim test check loadpull tune clean

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist -N $*.spice $<
	test -s $@

sim: netlist
	signoff sim signoff/shurra.toml sparam --corner tt --samples 0
	signoff sim signoff/shurra.toml compression --corner tt
	@echo
	@echo "Shurra at typical, schematic (make sim)"
	@cat build/signoff/shurra.sim.sparam/spec/table.md build/signoff/shurra.sim.compression/spec/table.md | grep -v '^|---' | awk 'NR == 1 || !/^\| Row/'

loadpull: netlist
	signoff sim signoff/shurra.toml loadpull --corner slow_cold
	tclsh scripts/loadpull.tcl build/signoff/shurra.sim.loadpull/spec/loadpull/slow_cold > build/loadpull.txt
	cat build/loadpull.txt

# scripts/tune.tcl runs as the tune bench on the pa_core netlist signoff hands
# it, and writes the whole networks file into its run folder
tune: netlist
	signoff sim signoff/shurra.toml tune --corner tt --samples 0
	cp build/signoff/shurra.sim.tune/spec/tune/tt/networks.spice netlist/networks.spice

test:
	tclsh tests/all.tcl

check: netlist test
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
