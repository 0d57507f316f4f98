BLOCKS := bias csa hpf integ comp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem -n -s -q -x --rcfile circuits/xschemrc

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout png sim test tcltest signoff clean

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

# the csa's layout, drawn by its script in an empty folder
layout: build/layout/csa.gds

build/layout/csa.gds: layout/csa.tcl layout/place.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/csa.tcl </dev/null >magic.log 2>&1
	! grep -q 'Error parsing' build/layout/magic.log || { tail -5 build/layout/magic.log; false; }
	test -s $@

# a picture of the layout for the documents
png: doc/csa_layout.png

doc/csa_layout.png: build/layout/csa.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

sim: netlist
	signoff sim signoff/readout.toml top --corner tt

test: tcltest signoff

tcltest:
	tclsh tests/all.tcl

signoff: netlist layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build spec
