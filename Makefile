BLOCKS := bias csa hpf integ comp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem -n -s -q -x --rcfile circuits/xschemrc

.PHONY: all netlist sim seeds settle crossings test tcltest signoff clean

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

# the top bench at the typical corner alone, with its figures and cycle notes
sim: netlist
	signoff sim signoff/readout.toml top --corner tt --samples 0 --at temp=27 --out build/sim
	@cat build/sim/spec/top/*/post.log

# the top bench on the 20 mismatch seeds at the typical corner, every seed's notes
seeds: netlist
	signoff sim signoff/readout.toml top --corner tt --samples 20 --at temp=27 --out build/seeds
	@for log in build/seeds/spec/top/*/post.log; do echo "== $$log"; cat $$log; done

# the top bench for 80 ms on seed SEED at the typical corner (samples below it stop at once)
SEED ?= 2
settle: netlist
	signoff sim signoff/settle/settle.toml settle --corner tt --samples $(if $(filter 1,$(SEED)),2,$(SEED)) \
	  --at settle_seed=$(SEED) --at temp=27 --out build/settle
	tclsh meas/settle.tcl build/settle/spec/settle/*_sample_$(SEED)/settle.dat

# each block's shortest bench at the crossings, then the top bench's seeds at the low-supply
# crossings with the passives low
CROSS_BENCHES := blk_bias pm_csa pm_hpf pm_buf pm_int blk_integ blk_comp
crossings: netlist
	signoff sim signoff/crossings/crossings.toml $(CROSS_BENCHES) --corner ss_cold_rc_low,ss_cold_rc_high \
	  --samples 0 --at temp=0 --out build/crossings/ss
	signoff sim signoff/crossings/crossings.toml $(CROSS_BENCHES) --corner ff_hot_1v62_rc_low,ff_hot_1v62_rc_high \
	  --samples 0 --at temp=70 --out build/crossings/ff
	signoff sim signoff/crossings/crossings.toml top --corner ss_cold_rc_low --samples 20 --at temp=0 \
	  --out build/crossings/ss_top
	signoff sim signoff/crossings/crossings.toml top --corner ff_hot_1v62_rc_low --samples 20 --at temp=70 \
	  --out build/crossings/ff_top

test: tcltest signoff

tcltest:
	tclsh tests/all.tcl

signoff: netlist
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build spec
