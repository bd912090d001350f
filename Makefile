PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlists check test sim spectrum loop crossings clean

# one ngspice run a core, each on one thread
SIGNOFF_JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlists verilator

netlists: $(NETLISTS)

# xschem needs its user folder even under an empty HOME, and an in-memory undo
# buffer so that parallel netlisting does not collide
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set netlist_dir $(CURDIR)/build/netlist' $<
	@test -s $@

test:
	$(PYTHON) -m pytest -q tests

# the typical fast-mode DC run on transistors: the search's code and the DC mean
sim: all
	signoff sim signoff/scribetune.toml dc_fast --corner tt --samples 0

# spectrum of a sine_tt record that ran to its end, from its folder (SINE=...); the configuration
# caps sine_tt below its length, so such a record comes from running its deck outside signoff
spectrum:
	$(PYTHON) benches/plot_spectrum.py $(SINE) build/plots/sine_tt_spectrum.png

loop:
	$(PYTHON) -m scribetune.loop

# each block's shortest bench at the crossed corners, outside sign-off (corners notes); a bench
# takes up to four cores, one for each crossing after the first
CROSSING_BENCHES ?= ota1_ac ota2_ac master_ac quantizer_dc switches dac_mismatch startup rc_tune
CROSSING_JOBS ?= 2
crossings: all
	$(PYTHON) benches/crossings.py -j $(CROSSING_JOBS) $(CROSSING_BENCHES)

check: all test
	@echo "open items, from signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done

clean:
	rm -rf build

-include mk/*.mk
