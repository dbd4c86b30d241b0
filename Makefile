# rawtrack build and checks. `make check` is the test command; `make demo` runs the S/H on a sine.

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CELLS := bootsw sampler core bias vcmibuf phases
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv netlist layout extract picture test check demo model plots montecarlo logic flow leakage crossings pd_budget clean

all: netlist

venv: $(VENV)/done
$(VENV)/done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy matplotlib
	touch $@

# xschem netlists of the drawn cells, each with the cells below it, the sequencer compiled
# for the assembly's d_cosim instance, and the stress bench's saves of every device terminal
netlist:
	mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && for cell in $(CELLS); do \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o ../build/netlist $$cell.sch >/dev/null || exit 1; \
	  test -s ../build/netlist/$$cell.spice || { echo "no netlist for $$cell"; exit 1; }; \
	done
	iverilog -g2012 -o build/netlist/seq.vvp rtl/seq.sv
	python3 benches/stress.py saves build/netlist/stress_saves.inc

# The drawn blocks, each script in a folder of its own: Magic starts from an empty one, since it
# would read stale cells back, and two scripts may name a unit cell alike. layout/bias.tcl draws
# the vcmi buffer too.
SCRIPTS := core bootsw sampler bias
DRAWN := $(SCRIPTS) vcmibuf
layout: netlist
	rm -rf build/layout && mkdir -p build/layout
	$(MAKE) --no-print-directory -j 4 $(SCRIPTS:%=layout-%)
	@for cell in $(DRAWN); do grep -qs "^$$cell bbox" build/layout/*/magic.log && test -s build/layout/$$cell.gds \
	  || { echo "no layout for $$cell"; exit 1; }; done

layout-%:
	rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
	  ../../../layout/$*.tcl </dev/null >magic.log 2>&1
	@grep -q "^$* bbox" build/layout/$*/magic.log && test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; exit 1; }
	cp build/layout/$*/*.gds build/layout/

# C-only extractions of the drawn blocks with their parallel fingers merged, for the
# whole-circuit rows
extract: layout
	signoff extract layout/extract.toml $(DRAWN)
	for cell in $(DRAWN); do \
	  python3 layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice || exit 1; \
	done

# pictures of the drawn blocks for the docs
picture: layout
	for cell in $(DRAWN); do \
	  klayout -zz -r layout/picture.py -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; \
	done

test: venv
	python3 -m unittest discover -s tests -p 'test_*.py'

check: venv netlist extract test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

demo: venv extract
	signoff sim signoff/rawtrack.toml sfdr --corner tt
	python3 benches/demo_plot.py build/signoff/rawtrack.sim.sfdr/spec/sfdr/tt build/demo.png

# the real-number model alone at its typical parameters: build/model_spectrum.png, its 4096-sample spectrum
model: venv
	python3 benches/model_spectrum.py build/model build/model_spectrum.png

# the datasheet's plots, from the run folders that `make check` leaves
plots: venv
	python3 benches/datasheet_plots.py build/signoff/rawtrack doc

# the offset row's zero-input bench over 300 fixed-seed mismatch samples at tt, outside CI
montecarlo: venv extract
	signoff sim signoff/rawtrack.toml offset --corner tt --samples 300 -j 8 --out build/signoff/montecarlo

# the sequencer's testbench around the model and its reset test, in Icarus
logic: venv
	signoff sim signoff/rawtrack.toml logic

# the sequencer through the stock ORFS flow, build/flow
flow:
	signoff sim signoff/rawtrack.toml flow

# The sequencer's leakage from the routed netlist that `make flow` leaves, at tt and at ff, 100 C,
# 1.95 V. The kit has no Liberty at 125 C, so that file, the hottest fast one, stands for ff_hot.
LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__
leakage:
	python3 flow/leakage.py build/flow/results/sky130hd/seq/base/6_final.v \
	  $(LIBERTY)tt_025C_1v80.lib $(LIBERTY)ff_100C_1v95.lib

# each block's shortest bench once at every crossing corner, outside CI; logs in build/crossings
CROSSINGS := ss_cold_high ff_hot_low ff_cold ss_hot_rclow ff_hot_rchigh
CROSSING_BENCHES := rawtrack:zero rawtrack:step rawtrack:loop rawtrack:vcmi rawtrack:powerup \
	rawtrack:pd rawtrack:stress rawtrack:wake \
	schematic:op schematic:gain schematic:switch
crossings: venv extract
	mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  for item in $(CROSSING_BENCHES); do \
	    config=$${item%%:*}; bench=$${item#*:}; \
	    signoff sim benches/crossings/$$config.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1; \
	    grep '^row' build/crossings/$$bench.$$corner.log; \
	  done; \
	done

# the pd bench's supply current block by block at tt and ff_hot, clocks stopped and running, outside CI
pd_budget: venv extract
	@for corner in tt ff_hot; do \
	  signoff sim benches/budget.toml pd_budget --corner $$corner --at clocks=0,1 -j 2 --out build/pd_budget/$$corner | grep '^pd_budget'; \
	done

clean:
	rm -rf build
