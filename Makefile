SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bagwin_bias bagwin_ctrl bagwin_sampler bagwin_follower bagwin_ota bagwin_squarer
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/bagwin.toml

.PHONY: all netlists demo test signoff clean

all: netlists rtl

-include rtl/rtl.mk

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $*' $@ || { cat build/xschem/$*.log; rm -f $@; exit 1; }

# One decision at tt on the schematic, with the sequencer in d_cosim
demo: all
	signoff sim $(CONFIG) system --corner tt

# TESTS
test: all
	python3 -m pytest -q tests
	$(MAKE) -s seq-test
	$(MAKE) signoff

# The whole sign-off; only SIGNOFF PASS is signed off, and SIGNOFF FAIL fails the build.
signoff: all
	@echo "Open items (signoff/pending):"; cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build
