SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bagwin_bias bagwin_ctrl bagwin_sampler bagwin_follower bagwin_ota bagwin_squarer
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/bagwin.toml
ARRAY_CONFIG := signoff/bagwin_array.toml
CORE_CONFIG := signoff/bagwin_core.toml

.PHONY: all netlists demo test signoff clean

all: netlists layout rtl model

-include rtl/rtl.mk
-include model/model.mk
-include flow/flow.mk

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $*' $@ || { cat build/xschem/$*.log; rm -f $@; exit 1; }

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/bagwin_array.gds

LEAF_GDS := build/layout/bagwin_bias.gds build/layout/bagwin_ctrl.gds
CORE_GDS := build/layout/bagwin_core.gds
CORE_LEF := build/layout/bagwin_core.lef

.PHONY: layout
layout: netlists $(LAYOUT_GDS) $(LEAF_GDS) $(CORE_GDS) $(CORE_LEF)

$(LAYOUT_GDS): layout/bagwin_array.tcl layout/draw.tcl spice/bagwin_cell.spice $(NETLISTS)
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bagwin_array.tcl >build/layout/magic.log 2>&1 \
	  || { cat build/layout/magic.log; exit 1; }
	@grep '^bagwin_array:' build/layout/magic.log
	@test -s $@

$(LEAF_GDS): build/layout/%.gds: layout/%.tcl layout/leaf.tcl layout/draw.tcl build/xschem/%.spice
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@grep '^$*:' build/layout/$*.log
	@test -s $@

# The core reads its children's GDS and writes its LEF in the same run.
$(CORE_GDS) $(CORE_LEF) &: layout/bagwin_core.tcl layout/draw.tcl spice/bagwin_core.spice spice/bagwin_array.spice $(LAYOUT_GDS) $(LEAF_GDS)
	@rm -f $(CORE_GDS) $(CORE_LEF)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bagwin_core.tcl >build/layout/bagwin_core.log 2>&1 \
	  || { cat build/layout/bagwin_core.log; exit 1; }
	@grep '^bagwin_core:' build/layout/bagwin_core.log
	@test -s $(CORE_GDS) && test -s $(CORE_LEF)

# One decision at tt on the extracted array, with the sequencer in d_cosim
demo: all
	signoff sim $(CONFIG) system --corner tt

# CROSSINGS
# Run by hand and never in CI, on at most four cores. Every set runs even after an
# earlier one misses a row, and the target still fails at the end.
CROSSINGS := benches/crossings

.PHONY: crossings
crossings: all
	status=0; \
	signoff sim $(CROSSINGS)/crossings.toml bias loop decide -j 4 --out build/crossings/blocks || status=1; \
	signoff sim $(CROSSINGS)/crossings.toml system -j 4 --out build/crossings/system || status=1; \
	exit $$status

# 100 us in power-down at ff_hot, outside CI
.PHONY: powerdown-record
powerdown-record: all
	signoff sim $(CROSSINGS)/crossings.toml powerdown --corner ff_hot --out build/crossings/powerdown

# OFFSET BUDGET
# Outside CI. The loop bench at tt writes the corner's header, and the budget reads it
# at both levels of the offset rows.
BUDGET := build/offset_budget
BUDGET_HEADER := $(BUDGET)/loop/spec/loop/tt_vwin_0.9/header.spice

.PHONY: offset-budget
offset-budget: all
	signoff sim $(CONFIG) loop --corner tt --samples 0 --at vwin=0.9 -j 1 --out $(BUDGET)/loop
	python3 -m benches.offset_budget --header $(BUDGET_HEADER) --vwin 0.9 --out $(BUDGET)/vwin_0.9
	python3 -m benches.offset_budget --header $(BUDGET_HEADER) --vwin 1.4 --out $(BUDGET)/vwin_1.4

# OFFSET RECORD
# Outside CI: 200 mismatch samples at tt and 30 at each of ss_cold and ff_hot, all at
# vrest 0.9. Every run goes ahead after an earlier one misses a row, and the target
# still fails at the end.
OFFSET_RECORD := build/offset_record

.PHONY: offset-record
offset-record: all
	status=0; \
	signoff sim $(CONFIG) offset --corner tt --samples 200 --at vrest=0.9 --out $(OFFSET_RECORD)/tt || status=1; \
	signoff sim $(CONFIG) offset --corner ss_cold --samples 30 --at vrest=0.9 --out $(OFFSET_RECORD)/ss_cold || status=1; \
	signoff sim $(CONFIG) offset --corner ff_hot --samples 30 --at vrest=0.9 --out $(OFFSET_RECORD)/ff_hot || status=1; \
	exit $$status

# TIE CURRENT
# Outside CI: the system bench at every corner with the two highest scores exactly equal,
# for the compete current of a tie. The code is then not one-hot, so the function rows
# read as missed while every current is printed.
.PHONY: tie-current
tie-current: all
	signoff sim $(CONFIG) system --samples 0 --at tie=1 --out build/tie_current

# Outside CI: the system bench at every corner with all eight scores equal at 1.15 V
# (step=0), the worst score pattern for the supply current. The code is then not one-hot,
# so the function rows read as missed while every current is printed.
.PHONY: tie8-current
tie8-current: all
	signoff sim $(CONFIG) system --samples 0 --at step=0 -j 3 --out build/tie8_current

# CURRENT TABLE
# Outside CI: VDDA's current by block and phase at tt, from the decide bench's stimulus
# with every block and array group on its own ammeter, for the staggered scores and a
# tie of eight at 1.15 V. Each run folder keeps its current_table.txt.
CURRENT_TABLE := build/current_table

.PHONY: current-table
current-table: all
	signoff sim benches/current/current.toml current --corner tt --samples 0 --at pattern=0,1 --at vwin=1.15 -j 2 \
	  --out $(CURRENT_TABLE)
	cat $(CURRENT_TABLE)/spec/current/*/current_table.txt

# CASCADE RECORD
# Outside CI, at every corner on at most three cores: the cascade system bench with the
# winner in core b at vwin 0.9 and 1.4 and in core a at 0.9, both ways round the
# reference mirror; every contender in core a at vwin 1.15, the single system bench's
# level, with each core's VDDA read apart; pu falling in the second of two decisions
# while both cores compete; and one decision at tt with core b left powered down. Every
# run goes ahead after an earlier one misses, and the target still fails at the end.
CASCADE_RECORD := build/cascade_record

.PHONY: cascade-record
cascade-record: all
	status=0; \
	signoff sim $(CONFIG) cascade --samples 0 --at winner_b=1 --at vwin=0.9,1.4 --at split=-1,1 -j 3 \
	  --out $(CASCADE_RECORD)/winner_b || status=1; \
	signoff sim $(CONFIG) cascade --samples 0 --at vwin=0.9 --at split=-1,1 -j 3 \
	  --out $(CASCADE_RECORD)/winner_a || status=1; \
	signoff sim $(CONFIG) cascade --samples 0 --at pattern=1 --at vwin=1.15 --at split=-1,1 -j 3 \
	  --out $(CASCADE_RECORD)/one_core || status=1; \
	signoff sim $(CONFIG) cascade --samples 0 --at abort=1 --at down_us=1 --at vwin=0.9 --at split=1 -j 3 \
	  --out $(CASCADE_RECORD)/abort || status=1; \
	signoff sim benches/cascade/cascade.toml cascade_unpowered --corner tt --samples 0 --at b_down=1 \
	  --out $(CASCADE_RECORD)/unpowered || status=1; \
	exit $$status

# CASCADE OFFSET
# Outside CI: 30 mismatch samples at tt and vrest 0.9 of one cell's offset against the
# fifteen others of a cascade, its own core taking the larger share of the reference.
# One sample takes about two minutes of one core, so the run takes about 25 minutes on three.
.PHONY: cascade-offset
cascade-offset: all
	signoff sim benches/cascade/cascade.toml cascade_offset --corner tt --samples 30 --at vrest=0.9 --at split=1 -j 3 \
	  --out build/cascade_offset

# TESTS
test: all
	python3 -m pytest -q tests
	$(MAKE) -s seq-test
	$(MAKE) signoff

# The whole sign-off of every configuration; only SIGNOFF PASS is signed off, and
# SIGNOFF FAIL fails the build.
signoff: all
	@echo "Open items (signoff/pending):"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi
	signoff run $(ARRAY_CONFIG)
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

clean:
	rm -rf build

# DATASHEET PLOTS
# Outside CI. The offset samples come from the last whole sign-off run in build/signoff/bagwin.
PLOTS := build/plots

.PHONY: plots
# The sweep's rows miss below 20 mV, where no code is valid inside the window, so its
# status is not taken; doc/plots.py fails on any run whose waves are missing.
plots: all
	-signoff sim $(CONFIG) decide --corner tt --samples 0 --at pattern=0 --at vwin=1.4 --at step_mv=5,10,15,20,25,30,40 -j 4 \
	  --out $(PLOTS)/decide
	signoff sim $(CONFIG) system --corner tt --samples 0 --out $(PLOTS)/system
	python3 doc/plots.py --run-model --runs $(PLOTS) --out doc
