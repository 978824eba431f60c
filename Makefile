# Shurra build, simulation and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := cascode bias_mirror cascode_bias ref_mirror
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: netlist sim test check clean

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist -N $*.spice $<
	test -s $@

sim: netlist
	signoff sim signoff/shurra.toml sparam --corner tt
	signoff sim signoff/shurra.toml compression --corner tt

test:
	tclsh tests/all.tcl

check: netlist test
	for config in signoff/shurra.toml; do signoff run $$config || exit 1; done
	cat signoff/pending

clean:
	rm -rf build
