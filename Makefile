# ==============================================================================
# Makefile  build, simulate and sign off the rein-tap test bus
# ==============================================================================

CONFIG ?= signoff/reintap.toml
CORNER ?= tt
TEMP   ?=
BENCH  ?= function
PYTHON ?= python3

AT = $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all synth sim stress mc crossed logic test signoff clean

all: synth

# ------------------------------------------------------------------------------
# Sequencer netlist
# ------------------------------------------------------------------------------
synth: build/seq/rt_seq.sp

build/seq/rt_seq.sp: rtl/rt_seq.sv scripts/synth_seq.sh scripts/seq_to_spice.py
	sh scripts/synth_seq.sh

# ------------------------------------------------------------------------------
# Single benches while designing
# ------------------------------------------------------------------------------
sim: synth
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(AT)

stress: synth
	signoff sim $(CONFIG) offstate force --corner $(CORNER) $(AT)

mc: synth
	signoff sim $(CONFIG) dcerr --corner $(CORNER) --samples 30 --at vin=0.1,0.8,1.5

crossed: synth
	bash scripts/crossed.sh

logic:
	sh scripts/logic_bench.sh

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: synth
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build spec
