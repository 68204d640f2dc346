CELLS    := bp8_bias bp8_dac bp8_ctl bp8_stage bp8_buf bp8_gate bp8_drv bp8_pd
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.DELETE_ON_ERROR:
.PHONY: all netlist rtl test sim check clean

all: netlist rtl

# SCHEMATICS
# xschem exits non-zero on a netlist fault but still writes the file, so the rule fails on its code.
netlist: $(NETLISTS)

# xschem keeps its state under HOME, which may be empty or shared in CI.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/home/.xschem $(@D)
	HOME=$(CURDIR)/build/home xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) $<

# LOCK LOGIC
# vlnggen builds in its working folder and quits with status 0 when Verilator or g++ fails, so the
# old library is removed first and the rule fails unless a new one appears.
RTL_SOURCES := rtl/brephase8_lock.sv rtl/brephase8_lock_cosim.v
RTL_LIBRARY := build/rtl/brephase8_lock_cosim.so

rtl: $(RTL_LIBRARY)

$(RTL_LIBRARY): $(RTL_SOURCES)
	@mkdir -p $(@D)
	rm -rf $@ $(@D)/brephase8_lock_cosim_obj_dir
	cd $(@D) && ngspice vlnggen -- -Wall --top-module brephase8_lock_cosim \
	  $(RTL_SOURCES:%=$(CURDIR)/%) < /dev/null
	test -f $@

# TESTS AND SIGN-OFF
test:
	tclsh tests/run.tcl

sim: netlist rtl
	signoff sim signoff/brephase8.toml lock --corner tt

check: netlist rtl test
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
