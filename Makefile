# ==============================================================================
# Makefile  build, simulate and sign off the rein-tap test bus
# ==============================================================================

CONFIG ?= signoff/reintap.toml
BLOCKS  = signoff/rt_buffer.toml signoff/rt_channel.toml signoff/rt_vmid.toml signoff/rt_bias.toml \
          signoff/rt_pad.toml signoff/rt_core.toml
CORNER ?= tt
TEMP   ?=
BENCH  ?= function
PYTHON ?= python3
DRAWN  ?= rt_buffer rt_channel rt_vmid rt_bias rt_pad

# KLayout's Python runs the layout scripts and the kit's DRC deck
KLAYOUT_PY ?= $(PYTHON_EXE)
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_TMP  = build/layout/tmp

AT = $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all synth flow sim stress mc crossed logic model layout drc widespace lvs extract png datasheet rows test signoff clean

all: synth

# ------------------------------------------------------------------------------
# Sequencer netlist and layout
# ------------------------------------------------------------------------------
synth: build/seq/rt_seq.sp

build/seq/rt_seq.sp: rtl/rt_seq.sv scripts/synth_seq.sh scripts/seq_to_spice.py
	sh scripts/synth_seq.sh

# Placed and routed in the stock flow, timed at its slow and fast corners
flow: synth
	sh scripts/flow_seq.sh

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

# The model fitted at tt on a 220 us buck-ripple capture, and the same capture on
# the extracted core for 10 us; writes doc/model_ripple.png
model: extract
	$(PYTHON) scripts/model_ripple.py

# ------------------------------------------------------------------------------
# Drawn blocks
# ------------------------------------------------------------------------------
# rt_ls is drawn once and placed by rt_channel; it has no configuration of its own
layout: $(DRAWN:%=build/layout/%.gds) build/layout/rt_ls.gds

# Each PCell process gets its own TMPDIR, because the kit's library writes there
build/layout/%.gds: layout/%.py layout/drawing.py
	mkdir -p $(LAYOUT_TMP)
	TMPDIR=$(abspath $(LAYOUT_TMP)) $(KLAYOUT_PY) $<

build/layout/rt_channel.gds: layout/rt_ls.py

drc: layout widespace
	for cell in $(DRAWN) rt_ls; do \
	  TMPDIR=$(abspath $(LAYOUT_TMP)) $(KLAYOUT_PY) $(KIT_KLAYOUT)/tech/drc/run_drc.py \
	    --path=build/layout/$$cell.gds --topcell=$$cell --run_dir=build/drc/$$cell \
	    --mp=1 --density_thr=1 --no_density || exit 1; \
	done

# Space beside wide metal (M1.f to M5.f), which the kit's deck misses between two wide lines
widespace: layout
	$(KLAYOUT_PY) scripts/wide_metal_space.py $(DRAWN:%=build/layout/%.gds) build/layout/rt_ls.gds

# rt_ls has no configuration of its own: signoff extract matches it first
lvs: layout
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml --only lvs || exit 1; done
	signoff extract signoff/reintap.toml rt_ls -D ls_reduced=

# The benches simulate the extraction with its parallel fingers merged, which
# gives the same figures in a fraction of the time
extract: layout
	for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml -D reduced= && \
	  $(PYTHON) scripts/reduce_extracted.py build/extracted/$$cell.spice -o build/reduced/$$cell.spice \
	  || exit 1; \
	done
	signoff extract signoff/reintap.toml rt_ls -D ls_reduced=
	$(PYTHON) scripts/reduce_extracted.py build/extracted/rt_ls.spice -o build/reduced/rt_ls.spice

png: layout
	for cell in $(DRAWN) rt_ls; do $(KLAYOUT_PY) scripts/layout_png.py $$cell || exit 1; done

# ------------------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------------------
datasheet: synth extract
	$(PYTHON) scripts/datasheet.py

# Row tables of the datasheet from the last signoff run of each configuration
rows:
	$(PYTHON) scripts/sheet_rows.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
# Every configuration is signed off even when an earlier one fails. The drawn
# blocks' configurations run one after another on two cores beside the whole IP's
# on six, whose last long runs would otherwise leave cores idle; their log follows.
test: synth extract
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory widespace
	mkdir -p build/signoff
	( status=0; for config in $(BLOCKS); do signoff run -j 2 $$config || status=1; done; \
	  exit $$status ) >build/signoff/blocks.log 2>&1 & blocks=$$!; \
	status=0; signoff run -j 6 signoff/reintap.toml || status=1; \
	wait $$blocks || status=1; cat build/signoff/blocks.log; exit $$status

clean:
	rm -rf build spec
