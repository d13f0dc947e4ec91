# ------------------------------------------------------------------------------
# Makefile: builds the rt16x16 netlists, runs tests and sign-off
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := rt_bitcell rt_precharge rt_predecoder rt_row_driver rt_replica_driver rt_replica_column \
            rt_se_buffer rt_sense rt_output_latch rt_write_driver rt_control
NETLISTS := $(CELLS:%=build/spice/%.spice)
DECKS    := benches/func.sp benches/rw.sp benches/standby.sp benches/limit_read.sp benches/launched.sp benches/hold.sp
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS  := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/rt_*.tcl))
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
JOBS     ?=

PICTURES := $(patsubst layout/%.tcl,doc/layout_%.png,$(wildcard layout/rt_*.tcl))

.PHONY: all setup netlists layouts pictures plots decks check-decks pytest signoff test main bist model flow clean

all: netlists layouts

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/spice \
	  --tcl 'set top_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' $<
	@test -s $@

build/spice/rt_replica_column.spice: xschem/rt_replica_cell.sch

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

layouts: $(LAYOUTS)

# each script draws its cell in the current folder and writes CELL.gds there
build/layout/%.gds: layout/%.tcl layout/drawing.tcl
	@mkdir -p build/layout
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1 \
	  || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; exit 1; }
	@echo "$*: $$(grep 'DRC errors' build/layout/$*.log)"

# PNGs of the drawn cells for the documentation, committed with this rule
pictures: layouts
	python3 layout/render.py $(patsubst doc/layout_%.png,%,$(PICTURES))

# ------------------------------------------------------------------------------
# Generated whole-macro decks
# ------------------------------------------------------------------------------

decks:
	python3 benches/write_decks.py

check-decks:
	@mkdir -p build/decks
	python3 benches/write_decks.py --out build/decks
	@for deck in $(DECKS); do cmp -s $$deck build/decks/$$(basename $$deck) \
	  || { echo "$$deck is not what benches/write_decks.py writes: run make decks"; exit 1; }; done

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# Python packages that the tests and the model import
setup:
	python3 -m pip install --quiet --disable-pip-version-check pytest numpy scipy

pytest: setup
	python3 -m pytest -q tests

signoff: netlists layouts check-decks
	@for config in $(CONFIGS); do signoff run $(if $(JOBS),-j $(JOBS)) $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff

# ------------------------------------------------------------------------------
# Self-test controller and read-path model, one run each
# ------------------------------------------------------------------------------

bist:
	sh benches/bist/run.sh

flow:
	sh flow/run.sh

# model parameters from the block runs, and the model against one macro read
model: netlists layouts
	signoff sim signoff/rt16x16.toml model --corner $(CORNER) --samples 0

# The datasheet's curves from the build folder of a whole sign-off run (RUN),
# committed with this rule
RUN ?= build/signoff/rt16x16
plots:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 doc/plots.py --run $(RUN)

# The main job: write then timed reads at one corner, one simulation. It
# prints the figures, names the rows that they miss and fails only when the
# simulation gave no figures.
main: netlists layouts check-decks
	@mkdir -p build
	@signoff sim signoff/rt16x16.toml rw --corner $(CORNER) --samples 0 | tee build/main.log; \
	grep -q "^rw $(CORNER): tacc=" build/main.log || { echo "The rw run printed no figures."; exit 1; }; \
	echo "Rows missed at $(CORNER):"; grep "missed" build/main.log | sed 's/^row /  /' | grep . || echo "  none"

clean:
	rm -rf build
