# ============================================================================
# Makefile  build, test and sign-off targets of the kerint channel
# ============================================================================

PYTHON           := build/venv/bin/python
CONFIG           := signoff/kerint.toml
CORNER           ?= typical
MAGICRC          := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON   ?= $(PYTHON_EXE)
CROSSINGS        := slow_cold fast_hot_low slow_hot_bcs fast_cold_wcs
CROSSING_BENCHES := ota_dc reset_loop integrate_loop leak noise startup stress channel channel_10p

.PHONY: all venv gmid rtl record layout macro layout_png flow rules test channel bench signoff signoff_cells signoff_macro datasheet crossings records clean

all: test

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Built views
# ----------------------------------------------------------------------------

gmid: build/gmid/.done

build/gmid/.done: build/venv/.done design/gmid/build_tables.py
	$(PYTHON) design/gmid/build_tables.py --out build/gmid
	touch $@

rtl: build/tb/kerint_seq_cosim.vvp

build/tb/kerint_seq_cosim.vvp: rtl/kerint_seq.sv tb/kerint_seq_cosim.sv
	mkdir -p build/tb
	iverilog -g2012 -s kerint_seq_cosim -o $@ tb/kerint_seq_cosim.sv rtl/kerint_seq.sv

record: build/gmid/.done
	$(PYTHON) design/record.py

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# Every drawn cell has its own script, which sources layout/procs.tcl.
LEAVES := kerint_bias kerint_trimdac kerint_follower kerint_lvlshift_rest_high kerint_lvlshift_rest_low
DRAWN  := kerint_core $(LEAVES)
GDS    := $(foreach cell,$(DRAWN),build/gds/$(cell).gds)

layout: $(GDS)

build/gds/%.gds: layout/%.tcl layout/procs.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null

# both shifter cells draw through one shared procedure
build/gds/kerint_lvlshift_rest_high.gds build/gds/kerint_lvlshift_rest_low.gds: layout/lvlshift.tcl

# the channel as one macro from the drawn leaves, and its LEF abstract
macro: build/gds/kerint.gds build/lef/kerint.lef

build/gds/kerint.gds: layout/kerint.tcl layout/procs.tcl $(GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kerint.tcl </dev/null

build/lef/kerint.lef: build/gds/kerint.gds layout/kerint_lef.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kerint_lef.tcl </dev/null

# the committed pictures of the layout, drawn from the GDS by KLayout: the
# core, and the leaves in two rows, the trim DAC and bias above the rest

layout_png: doc/kerint_core_layout.png doc/kerint_leaves_layout.png doc/kerint_macro_layout.png

doc/kerint_core_layout.png: build/gds/kerint_core.gds doc/layout_png.py
	$(KLAYOUT_PYTHON) doc/layout_png.py $< $@

doc/kerint_macro_layout.png: build/gds/kerint.gds doc/layout_png.py
	$(KLAYOUT_PYTHON) doc/layout_png.py $< $@

doc/kerint_leaves_layout.png: $(foreach cell,$(LEAVES),build/gds/$(cell).gds) doc/layout_png.py
	$(KLAYOUT_PYTHON) doc/layout_png.py \
	    build/gds/kerint_trimdac.gds build/gds/kerint_bias.gds / \
	    build/gds/kerint_follower.gds build/gds/kerint_lvlshift_rest_high.gds \
	    build/gds/kerint_lvlshift_rest_low.gds $@

# ----------------------------------------------------------------------------
# Logic flow
# ----------------------------------------------------------------------------
# The sequencer through the stock OpenROAD flow in $(FLOW_HOME), then timed
# at the slow and fast corners. The flow's own files go to build/flow/orfs.

flow: build/venv/.done
	mkdir -p build/flow
	$(PYTHON) flow/run_flow.py build/flow

# ----------------------------------------------------------------------------
# Tests and benches
# ----------------------------------------------------------------------------

test: build/venv/.done build/gmid/.done build/tb/kerint_seq_cosim.vvp
	$(PYTHON) -m pytest -q tests

channel: build/venv/.done build/tb/kerint_seq_cosim.vvp $(GDS)
	signoff sim $(CONFIG) channel --corner $(CORNER)
	@cat build/signoff/kerint.sim.channel/spec/channel/$(CORNER)/post.log

bench: build/venv/.done build/tb/kerint_seq_cosim.vvp $(GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# LU.b, the wide-line spaces and the macro's metal-only vss straps, measured
# on every drawn cell and the macro, and the macro's LEF cover
rules: build/venv/.done $(GDS) build/gds/kerint.gds build/lef/kerint.lef
	status=0; for cell in $(DRAWN) kerint; do \
	    $(PYTHON) layout/rules.py build/gds/$$cell.gds $$cell || status=1; \
	done; \
	$(PYTHON) layout/lef_cover.py build/lef/kerint.lef kerint || status=1; \
	exit $$status

signoff: build/venv/.done build/tb/kerint_seq_cosim.vvp $(GDS)
	signoff run $(CONFIG)

# each drawn cell's own configuration, one after another
signoff_cells: build/venv/.done $(GDS)
	status=0; for cell in $(DRAWN); do signoff run signoff/$$cell.toml || status=1; done; exit $$status

# the channel macro's configuration, four corners at a time
signoff_macro: build/venv/.done build/gds/kerint.gds build/lef/kerint.lef
	signoff run -j 4 signoff/kerint_macro.toml

# the datasheet's plots and results tables, and the README's tables, from
# the run folders of the last `make signoff` and `make signoff_cells`
SIGNOFF_RUN   ?= build/signoff/kerint
SIGNOFF_CELLS ?= $(foreach cell,$(DRAWN),$(dir $(SIGNOFF_RUN))$(cell))

datasheet: build/venv/.done
	$(PYTHON) doc/plots.py $(SIGNOFF_RUN) doc
	$(PYTHON) doc/results.py $(SIGNOFF_RUN) --readme README.md --rst doc/datasheet_results.rst \
	    --mode-rst doc/datasheet_modes.rst --drawn $(SIGNOFF_CELLS) --drawn-rst doc/datasheet_drawn.rst

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Outside CI. Each bench runs alone at each crossing in its own folder, so
# `make -j4 crossings` keeps four simulations going. A missed row is a
# result here, so the exit status of signoff sim goes into the log rather
# than stopping make. The table in doc/crossings_table.rst is written from
# the logs by crossings/summary.py.

crossings: $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(crossing).$(bench).log))
	$(PYTHON) crossings/summary.py build/crossings > doc/crossings_table.rst

build/crossings/%.log: build/venv/.done build/tb/kerint_seq_cosim.vvp $(GDS)
	mkdir -p build/crossings
	signoff sim crossings/kerint_crossings.toml $(lastword $(subst ., ,$*)) \
	    --corner $(firstword $(subst ., ,$*)) --out build/crossings/$* > $@.part 2>&1; \
	    echo "signoff sim exit status $$?" >> $@.part
	mv $@.part $@

# ----------------------------------------------------------------------------
# Long records through the model
# ----------------------------------------------------------------------------
# Outside CI. The model bench runs at each corner for its parameter file,
# then model/records.py runs the model over 100 currents at six periods and
# over 10,000 cycles of hold noise. A missed agreement row is a result here,
# so its exit status goes into the log; a missing parameter file stops make.

RECORD_CORNERS := typical slow slow_cold fast
RECORD_PARAMS  := $(foreach corner,$(RECORD_CORNERS),build/records/$(corner)/model_params.txt)

records: doc/records_linearity.rst doc/records_noise.rst

build/records/%/model_params.txt: build/venv/.done $(GDS)
	mkdir -p build/records/$*
	signoff sim $(CONFIG) model --corner $* --out build/records/$*/sim > build/records/$*/sim.log 2>&1; \
	    echo "signoff sim exit status $$?" >> build/records/$*/sim.log
	cp build/records/$*/sim/spec/model/$*/model_params.txt $@

doc/records_linearity.rst: $(RECORD_PARAMS) model/records.py model/kerint_model.sv tb/kerint_model_tb.sv
	$(PYTHON) model/records.py linearity build/records --plot doc/records_linearity.png > $@.part
	mv $@.part $@

doc/records_noise.rst: $(RECORD_PARAMS) model/records.py model/kerint_model.sv tb/kerint_model_tb.sv
	$(PYTHON) model/records.py noise build/records --plot doc/records_noise.png > $@.part
	mv $@.part $@

clean:
	rm -rf build/gmid build/tb build/gds build/signoff build/extracted build/crossings build/records build/flow spec
