# lomrail build and benches

CELLS := lomrail_bias lomrail_input lomrail_fold lomrail_output lomrail_trim_dac lomrail_switch lomrail_ctrl
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/lomrail.toml
DESIGN := benches/design.toml
CORNER ?= typical
PYTHON ?= python3

# Drawn cells, each from its Magic script in layout/
DRAWN := lomrail_fold lomrail_input
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlists test signoff sim trim full \
	design-input design-clamp design-pedestal design-switch design-dac thd-untrimmed crossings stress logic flow model model-params \
	layout rules layout-plot clean

all: netlists

# Netlist each leaf from its schematic. The added library path lets xschem find
# the DAC's bit slice, whose subcircuit it writes into the DAC's netlist.
netlists: $(NETLISTS)

build/xschem/lomrail_trim_dac.spice: xschem/lomrail_trim_dac_bit.sch xschem/lomrail_trim_dac_bit.sym

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o build/xschem -N $*.spice $<
	@grep -q '^\*\*.subckt $* ' $@ || { echo "no subcircuit line in $@"; rm -f $@; exit 1; }

# Draw each cell with batch Magic; a script that stops early writes no GDS
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "magic wrote no $@"; exit 1; }

# Check LU.b and the wide-line spacing on every drawn cell
rules: layout
	$(PYTHON_EXE) layout/rules.py $(LAYOUTS)

# Plots of the drawn cells for the documents
layout-plot: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# Datasheet runs outside CI, each bench in its own folder under build/datasheet
DATASHEET := benches/datasheet.toml
DATASHEET_SIM := signoff sim $(DATASHEET) --samples 0 -j 2
DATASHEET_CORNERS := acquisition aperture droop
DATASHEET_TYPICAL := transfer feedthrough pedestal noise trim_range acquire trim

.PHONY: datasheet plots area

datasheet: netlists layout
	for bench in $(DATASHEET_CORNERS); do \
	  $(DATASHEET_SIM) $$bench --corner typical,slow,fast --out build/datasheet/$$bench || exit 1; done
	for bench in $(DATASHEET_TYPICAL); do \
	  $(DATASHEET_SIM) $$bench --corner typical --out build/datasheet/$$bench || exit 1; done
	$(DATASHEET_SIM) pdcurrent --corner typical,fast --at temp=27,85 --out build/datasheet/pdcurrent
	$(DATASHEET_SIM) thd --corner typical --at vdd=3.0 --out build/datasheet/thd
	signoff sim $(CONFIG) loop --corner typical,slow,slow_cold,fast --samples 0 -j 2 --out build/datasheet-loop

# Datasheet plots from the runs of make datasheet, and the area table
plots: layout-plot
	$(PYTHON) -m lomrail.plots

area: netlists layout
	$(PYTHON_EXE) -m lomrail.area

test: netlists
	$(PYTHON) -m pytest -q tests

# signoff/lomrail.toml simulates the drawn cells from their layouts
signoff: netlists layout
	signoff run $(CONFIG)

# One bench at one corner, e.g. make sim BENCH=acquire CORNER=slow
sim: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# Production trim at one corner, through signoff for its models and corner
trim: netlists layout
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 0

# Whole circuit at typical
full: netlists layout
	signoff sim $(CONFIG) full --corner typical --samples 0

# Model against the transistors at one corner, e.g. make model CORNER=slow
model: netlists layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/signoff/model

# Refit the committed typical model parameters from the block runs at typical
model-params: netlists layout
	signoff sim $(CONFIG) model --corner typical --samples 0 --out build/model-params
	cp build/model-params/spec/model/typical/model_fitted.params model/lomrail_typical.params

# Sequencer bench and reset test in Icarus, and the sequencer through the stock flow
logic:
	signoff sim $(CONFIG) logic --out build/signoff/logic

flow:
	signoff sim $(CONFIG) flow --out build/signoff/flow

# Design benches that no row names, at one corner each
design-input: netlists
	signoff sim $(DESIGN) input_gm --corner typical,slow,slow_cold,fast --samples 0

design-clamp: netlists
	signoff sim $(DESIGN) clamp --corner typical,slow,slow_cold,fast --samples 0

design-pedestal: netlists
	signoff sim $(DESIGN) pedestal --corner $(CORNER) --samples 0

design-switch: netlists
	signoff sim $(DESIGN) switch_ron --corner $(CORNER) --samples 0

design-dac: netlists
	signoff sim $(CONFIG) trim_dac --corner $(CORNER) --samples 0

# Each block's shortest bench at the crossings of the ranges, outside CI
crossings: netlists
	signoff sim benches/crossings.toml input_gm fold_balance trim_dac acquire loop wake --corner slow_cold,fast_hot_low,slow_bcs,fast_wcs --samples 0

thd-untrimmed: netlists
	signoff sim $(DESIGN) thd_untrimmed --corner $(CORNER)

# Worst terminal voltages of every device at the fast corner, outside CI
stress: netlists
	signoff sim $(DESIGN) stress --corner fast --samples 0

clean:
	rm -rf build
