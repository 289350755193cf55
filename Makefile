# ==============================================================================
# Makefile   Netlists, co-simulation libraries and tests
# ==============================================================================

LEAVES  := bootstrap s1_array s1_switch comparator ra_core ra_switch s2_dac bias ref_decap
PARENTS := s1_dac residue_amp
PYTHON  ?= python3
XSCHEM  := xschem -n -s -q -x --rcfile $(CURDIR)/xschemrc --tcl 'set undo_type memory'

export PDK := ihp-sg13g2

.PHONY: all netlists cosim layouts test sine model logic flow datasheet clean recorded mismatch crossings \
        wake-phases switches overlap

all: netlists cosim layouts

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlists: $(LEAVES:%=build/%.spice) $(PARENTS:%=build/%.spice) build/kudova.spice build/leaves.spice

# xschem writes a bus port of the top cell as one comma-joined word.
build/%.spice: sch/%.sch $(wildcard sch/*.sym) | build/.home
	HOME=$(CURDIR)/build/.home $(XSCHEM) -o $(CURDIR)/build $<
	sed -i '/^\*\*\.subckt/ s/,/ /g' $@
	@grep -q '^\*\*\.subckt' $@ || { echo "no subcircuit in $@"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; exit 1; }

# The subcircuit of cell $(1) in netlist $(2), uncommented
plain = sed -n '/^\*\*\.subckt $(1) /,/^\*\*\.ends/p' $(2) \
	  | sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends $(1)/'

# A level above the leaves keeps only its own subcircuit, since every bench
# takes the leaves from the sign-off netlist. The top level carries the
# levels of the first-stage DAC and the residue amplifier too. $(1) is the
# cell, and $(2) lets an exit code of xschem through.
define upper_level
	rm -f build/top/$(1).spice
	HOME=$(CURDIR)/build/.home $(XSCHEM) -o $(CURDIR)/build/top $< $(2)
	@grep -q '^\*\*\.ends' build/top/$(1).spice || { echo "build/top/$(1).spice is cut short"; exit 1; }
	@! grep -q 'IS MISSING' build/top/$(1).spice || { grep 'IS MISSING' build/top/$(1).spice; exit 1; }
	sed -i '/^\*\*\.subckt/ s/,/ /g' build/top/$(1).spice
	$(call plain,$(1),build/top/$(1).spice) > $@
endef

# Every leaf as a plain subcircuit, for the decks of a drawn block's own
# configuration: sign-off drops the copies of the cells that it lists.
build/leaves.spice: $(LEAVES:%=build/%.spice)
	rm -f $@.new
	$(foreach leaf,$(LEAVES),$(call plain,$(leaf),build/$(leaf).spice) >> $@.new;)
	@test $$(grep -c '^\.ends' $@.new) -eq $(words $(LEAVES)) || { echo "$@ lacks a leaf"; exit 1; }
	mv $@.new $@

build/s1_dac.spice: sch/s1_dac.sch sch/s1_array.sch sch/s1_switch.sch $(wildcard sch/*.sym) | build/.home
	$(call upper_level,s1_dac)

build/residue_amp.spice: sch/residue_amp.sch sch/ra_core.sch sch/ra_switch.sch $(wildcard sch/*.sym) | build/.home
	$(call upper_level,residue_amp)

# xschem exits with 10 on the top level although the netlist is whole (the
# comparators' OUTN nets have one pin each), so the netlist itself is checked.
build/kudova.spice: sch/kudova.sch $(PARENTS:%=build/%.spice) $(LEAVES:%=sch/%.sch) $(wildcard sch/*.sym) | build/.home
	$(call upper_level,kudova,|| test $$? -eq 10)
	cat $(PARENTS:%=build/%.spice) >> $@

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
# Drawn leaves
# ------------------------------------------------------------------------------

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
LAYOUTS := $(DRAWN:%=build/%.gds)

layouts: $(LAYOUTS)

# Magic exits with 0 even when the script stops on an error, and then writes
# no GDS, so the file itself is checked.
build/%.gds: layout/%.tcl | build/.home
	rm -f $@
	HOME=$(CURDIR)/build/.home $(MAGIC) $< < /dev/null > build/$*.log 2>&1
	@test -s $@ || { tail -20 build/$*.log; exit 1; }

doc/%_layout.png: build/%.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@ -rd cell=$*

# ------------------------------------------------------------------------------
# Tests and the main run
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

sine: all
	signoff sim signoff/kudova.toml sine --corner tt

# ------------------------------------------------------------------------------
# Model, logic, flow and datasheet
# ------------------------------------------------------------------------------

model: all
	signoff sim signoff/kudova.toml model --corner tt

logic:
	signoff sim signoff/kudova.toml logic --corner tt

flow:
	signoff sim signoff/kudova.toml flow --corner tt

# The curves are drawn from the figures of a whole sign-off run.
datasheet:
	$(PYTHON) doc/plots.py build/signoff/kudova

# ------------------------------------------------------------------------------
# Recorded runs, too long for CI
# ------------------------------------------------------------------------------
# Each leaves its figures in build/recorded/NAME/spec/table.md and values.csv.

CROSSINGS := ss_cold_high,ff_hot_low,ff_cold_high,ss_hot_bcs,ff_hot_wcs
BLOCKS    := residue loop amp_offset offset offset2 range2 comparator_noise stress switches sleep

recorded: mismatch crossings wake-phases switches overlap

mismatch: all
	signoff sim signoff/recorded/mismatch.toml converter --corner tt --samples 4 --out build/recorded/mismatch_tt
	signoff sim signoff/recorded/mismatch.toml converter --corner ss_cold --samples 2 --out build/recorded/mismatch_ss_cold

crossings: all
	signoff sim signoff/recorded/crossings.toml $(BLOCKS) --corner $(CROSSINGS) --samples 0 --out build/recorded/crossings

wake-phases: all
	signoff sim signoff/kudova.toml wakeup --corner tt --at pdfall=200n,207.8125n,215.625n,223.4375n --out build/recorded/wake_phases

# The amplifier's switches are read from device parameters, which need the
# schematic's device names.
switches: all
	signoff sim signoff/kudova.toml switches --corner ss_cold,tt,ss_hot,ff_hot --out build/recorded/switches
	signoff sim signoff/kudova.toml amp_switches --corner ss_cold,tt,ss_hot,ff_hot --schematic --out build/recorded/amp_switches

overlap: all
	signoff sim signoff/kudova.toml overlap --corner ss_cold,ff_hot --out build/recorded/overlap

clean:
	rm -rf build
