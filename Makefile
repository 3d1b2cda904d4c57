# ============================================================================
# Makefile  build, test and sign-off targets of the kerint channel
# ============================================================================

PYTHON  := build/venv/bin/python
CONFIG  := signoff/kerint.toml
CORNER  ?= typical

CROSSINGS        := slow_cold fast_hot_low slow_hot_bcs fast_cold_wcs
CROSSING_BENCHES := ota_dc reset_loop leak noise startup stress channel

.PHONY: all venv gmid rtl record test channel bench rules signoff crossings clean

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
# Tests and benches
# ----------------------------------------------------------------------------

test: build/venv/.done build/gmid/.done build/tb/kerint_seq_cosim.vvp
	$(PYTHON) -m pytest -q tests

channel: build/venv/.done build/tb/kerint_seq_cosim.vvp
	signoff sim $(CONFIG) channel --corner $(CORNER)
	@cat build/signoff/kerint.sim.channel/spec/channel/$(CORNER)/post.log

bench: build/venv/.done build/tb/kerint_seq_cosim.vvp
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# LU.b and the wide-line spaces, measured on the drawn core
rules: build/venv/.done
	$(PYTHON) layout/rules.py build/gds/kerint_core.gds kerint_core

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff: build/venv/.done build/tb/kerint_seq_cosim.vvp
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Outside CI. Each bench runs alone at each crossing in its own folder, so
# `make -j4 crossings` keeps four simulations going. The table in
# doc/crossings_table.rst is written from the logs by crossings/summary.py.

crossings: $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(crossing).$(bench).log))
	$(PYTHON) crossings/summary.py build/crossings > doc/crossings_table.rst

build/crossings/%.log: build/venv/.done build/tb/kerint_seq_cosim.vvp
	mkdir -p build/crossings
	signoff sim crossings/kerint_crossings.toml $(lastword $(subst ., ,$*)) \
	    --corner $(firstword $(subst ., ,$*)) --out build/crossings/$* > $@.part 2>&1
	mv $@.part $@

clean:
	rm -rf build/gmid build/tb build/signoff build/crossings spec
