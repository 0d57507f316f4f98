BLOCKS := bias csa hpf integ comp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem -n -s -q -x --rcfile circuits/xschemrc

.PHONY: all netlist sim test tcltest signoff clean

all: netlist

netlist: build/readout.spice

build/sym/.stamp: circuits/mksym.tcl $(BLOCKS:%=circuits/%.spice)
	tclsh circuits/mksym.tcl build/sym $(BLOCKS:%=circuits/%.spice)
	touch $@

# xschem wants a settings folder in HOME, and memory undo when runs overlap
build/readout.spice: circuits/readout.sch circuits/xschemrc build/sym/.stamp
	mkdir -p $(HOME)/.xschem build
	$(XSCHEM) --tcl 'set undo_type memory; set lvs_netlist 1' -o $(CURDIR)/build circuits/readout.sch
	grep -q '^\.subckt readout ' $@
	! grep -q 'IS MISSING' $@

sim: netlist
	signoff sim signoff/readout.toml top --corner tt

test: tcltest signoff

tcltest:
	tclsh tests/all.tcl

signoff: netlist
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build spec
