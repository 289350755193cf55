# ==============================================================================
# Makefile   Netlists, co-simulation libraries and tests
# ==============================================================================

LEAVES  := bootstrap s1_dac comparator residue_amp s2_dac bias ref_decap
PYTHON  ?= python3
XSCHEM  := xschem -n -s -q -x --rcfile $(CURDIR)/xschemrc --tcl 'set undo_type memory'

export PDK := ihp-sg13g2

.PHONY: all netlists cosim test sine clean

all: netlists cosim

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlists: $(LEAVES:%=build/%.spice) build/kudova.spice

# xschem writes a bus port of the top cell as one comma-joined word.
build/%.spice: sch/%.sch $(wildcard sch/*.sym) | build/.home
	HOME=$(CURDIR)/build/.home $(XSCHEM) -o $(CURDIR)/build $<
	sed -i '/^\*\*\.subckt/ s/,/ /g' $@
	@grep -q '^\*\*\.subckt' $@ || { echo "no subcircuit in $@"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; exit 1; }

# The top level keeps only its own subcircuit, uncommented, since every bench
# takes the leaves from the sign-off netlist.
# xschem exits with 10 here although the netlist is whole (the comparators'
# OUTN nets have one pin each), so the netlist itself is checked instead.
build/kudova.spice: sch/kudova.sch $(LEAVES:%=sch/%.sch) $(wildcard sch/*.sym) | build/.home
	rm -f build/top/kudova.spice
	HOME=$(CURDIR)/build/.home $(XSCHEM) -o $(CURDIR)/build/top $< || test $$? -eq 10
	@grep -q '^\*\*\.ends' build/top/kudova.spice || { echo "build/top/kudova.spice is cut short"; exit 1; }
	sed -n '/^\*\*\.subckt kudova/,/^\*\*\.ends/p' build/top/kudova.spice \
	  | sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends kudova/' > $@
	@! grep -q 'IS MISSING' build/top/kudova.spice || { grep 'IS MISSING' build/top/kudova.spice; exit 1; }

# ------------------------------------------------------------------------------
# Co-simulated logic
# ------------------------------------------------------------------------------

RTL := rtl/kudova_ctrl.sv rtl/kudova_cosim.sv

cosim: build/kudova_front.so build/kudova_back.so

# vlnggen names its library after a .v source, and with only .sv sources and
# a leading "--" it writes ".so". It refuses to run beside an old inputs.h,
# so each half builds in a fresh folder. d_cosim opens every library with
# RTLD_GLOBAL, so the second half would run the first one's code: the halves
# are linked again with -Bsymbolic to keep their own symbols.
build/kudova_%.so: $(RTL)
	rm -rf build/cosim_$*
	mkdir -p build/cosim_$*
	cd build/cosim_$* && ngspice vlnggen -- -GPART=$(if $(filter front,$*),0,1) \
	  --top-module kudova_cosim $(RTL:%=$(CURDIR)/%) > vlnggen.log 2>&1
	test -f build/cosim_$*/.so || { tail -20 build/cosim_$*/vlnggen.log; exit 1; }
	cd build/cosim_$*/_obj_dir && g++ --shared -Wl,-Bsymbolic verilator_shim.o \
	  verilated.o verilated_threads.o Vlng__ALL.a -pthread -o $(CURDIR)/$@

build/.home:
	mkdir -p $@/.xschem build/top

# ------------------------------------------------------------------------------
# Tests and the main run
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

sine: all
	signoff sim signoff/kudova.toml sine --corner tt

clean:
	rm -rf build
