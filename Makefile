# Hundel build, benches and checks

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LEAVES := scpd cp lf dcell rbias vwin ckin pbuf div4
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
BENCHES := tuning vwin div4 loop model modelline logic reset startup kick start flags spacing supply pdcp taps
LOGIC := rtl/hundel_ctrl.sv rtl/hundel_sync.sv rtl/hundel_reset_sync.sv rtl/hundel_tap_code.sv

.PHONY: all netlists layout layout-plot $(BENCHES) samples pdcp-line-table taps-line-table model-params pdcp-breakdown crossings cosim loop-behavioural plots pytest signoff cpu-times pending test clean

# the transistor loop at tt, with its figures
all: loop

netlists: $(NETLISTS)

# xschem exits 1 now and then when many start together; the undo setting avoids it
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; exit 1; }

# dcell and the line drawn by the layout script, GDS and Magic views in build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/dcell.gds build/lvs/dline.spice

build/layout/dcell.gds: layout/dline.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/dline.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dline.tcl </dev/null >build/layout/dline.log 2>&1 \
	  || { tail -n 20 build/layout/dline.log; exit 1; }
	@for gds in $@ build/layout/dline.gds; do \
	  test -s $$gds || { echo "no $$gds written"; tail -n 20 build/layout/dline.log; exit 1; }; \
	done

# dline's LVS schematic: the line netlist less its cparasitic wire loads, which stand for wiring
# that the layout now draws
build/lvs/dline.spice: spice/dline.spice
	@mkdir -p build/lvs
	sed -e '/cparasitic/d' -e '/^\* wire loads/d' $< >$@

# the drawn line as a PNG, through KLayout's Python
PYTHON_EXE ?= python3

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/dline.gds doc/layout.png

# one bench at the typical corner
$(BENCHES): netlists
	signoff sim signoff/hundel.toml $@ --corner tt

# the mismatch benches with their 20 samples at every corner, as CI runs them
samples: netlists
	signoff sim signoff/hundel.toml pdcp taps --samples 20

# the pdcp samples' line delay, from nominal runs at the three corners, into tb/pdcp_line.toml
# The pdcp_line_table row of those runs fails while the table is stale, so their verdict is not
# used here; tb/pdcp.py --table fails on any corner whose run did not finish.
PDCP_LINE_RUNS ?= build/pdcp_line_table

pdcp-line-table: netlists
	-signoff sim signoff/hundel.toml pdcp --corner tt,ss_hot,ff_cold --samples 0 --out $(PDCP_LINE_RUNS)
	$(PYTHON) tb/pdcp.py --table $(PDCP_LINE_RUNS)

# the model bench's fitted parameters at the three corners into tests/cases/model_params_CORNER.txt,
# which the logic and loop benches read
# The model_params_case row of those runs fails while a file is stale, so their verdict is not
# used here; tb/model.py --cases fails on any corner whose run did not finish. One corner runs at a
# time because each model bench already runs two ngspice decks at once. MODEL_MEASURE_LINE=1 makes
# the model bench run its line deck, which it otherwise takes from these files.
MODEL_PARAMS_RUNS ?= build/model_params

model-params: netlists
	-MODEL_MEASURE_LINE=1 signoff sim signoff/hundel.toml model --corner tt,ss_hot,ff_cold -j 1 --out $(MODEL_PARAMS_RUNS)
	$(PYTHON) tb/model.py --cases $(MODEL_PARAMS_RUNS)

# the taps samples' and the supply bench's line delay and band, from nominal runs of the taps
# bench, into tb/taps_line.toml; the taps_line_table row fails while the table is stale, as above
TAPS_LINE_RUNS ?= build/taps_line_table

taps-line-table: netlists
	-signoff sim signoff/hundel.toml taps --corner tt,ss_hot,ff_cold --samples 0 --out $(TAPS_LINE_RUNS)
	$(PYTHON) tb/taps.py --table $(TAPS_LINE_RUNS)

# sigma of the pdcp points by device group, outside CI: each run keeps the kit's mismatch on one
# group of devices only (PDCP_MISMATCH_GROUP, read by tb/pdcp.py)
PDCP_GROUPS := detector buffers mirrors switches rest
PDCP_CORNER ?= ss_hot
PDCP_SAMPLES ?= 20
PDCP_BREAKDOWN ?= build/pdcp_breakdown

pdcp-breakdown: netlists
	@for group in $(PDCP_GROUPS); do \
	  echo "== mismatch on $$group only"; \
	  PDCP_MISMATCH_GROUP=$$group signoff sim signoff/hundel.toml pdcp --corner $(PDCP_CORNER) \
	    --samples $(PDCP_SAMPLES) --out $(PDCP_BREAKDOWN)/$$group; \
	done
	$(PYTHON) tb/pdcp_spread.py --groups $(PDCP_GROUPS:%=$(PDCP_BREAKDOWN)/%)

# block benches at the corner crossings of tb/crossings.toml, outside CI
# Every run goes on after a miss, and the target fails at the end if any run missed a row or stopped.
CROSSINGS := ss_cold ff_hot_low ss_hot_bcs ss_cold_bcs ff_cold_wcs ff_hot_low_wcs
CROSSING_BENCHES := tuning div4 pdcp flags startup

crossings: netlists
	@failed=""; \
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at $$corner"; \
	  signoff sim tb/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$${bench}_$$corner \
	    || failed="$$failed $$bench@$$corner"; \
	done; done; \
	if [ -n "$$failed" ]; then echo "missed or stopped:$$failed"; exit 1; fi

# the logic as an ngspice d_cosim library, for tb/cosim.cir; vlnggen names the library after
# its first .v argument, hence the link
cosim: $(LOGIC) rtl/hundel_ctrl_cosim.sv
	@mkdir -p build/cosim
	ln -sf ../../rtl/hundel_ctrl_cosim.sv build/cosim/hundel_ctrl_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module hundel_ctrl_cosim hundel_ctrl_cosim.v $(LOGIC:%=../../%)
	cd build/cosim && ngspice -b ../../tb/cosim.cir

loop-behavioural:
	$(PYTHON) tb/loop.py --behavioural

# plots for the datasheet, from the last tt runs of signoff sim
plots:
	$(PYTHON) tb/plot_lock.py doc/lock_transient.png --dir build/signoff/hundel.sim.loop/spec/loop/tt
	cp build/signoff/hundel.sim.tuning/spec/tuning/tt/tuning.png doc/tuning.png

pytest:
	$(PYTHON) -m pytest -q tests

# dline.toml judges the drawn line, so the layout is built first
signoff: netlists layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# every bench run of the last signoff runs, fault reruns and dline.toml's deck bench included
cpu-times:
	@$(PYTHON) tb/cpu_times.py build/signoff

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: netlists pytest signoff cpu-times pending

clean:
	rm -rf build
