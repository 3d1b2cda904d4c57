# ============================================================================
# Makefile  build, test and sign-off targets of the kerint channel
# ============================================================================

PYTHON  := build/venv/bin/python
CONFIG  := signoff/kerint.toml
CORNER  ?= typical

.PHONY: all venv gmid rtl record test channel bench rules signoff clean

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

clean:
	rm -rf build/gmid build/tb build/signoff spec
