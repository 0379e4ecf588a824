# ==============================================================================
# Makefile   ARITA simulation, trim and sign-off
# ==============================================================================

CONFIG := signoff/arita.toml
CORNER ?= tt
JOBS   ?= 4
VENV   := build/venv

# Command benches run python3 from PATH, so the private environment goes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typ trim model crossings retrim test layout layout-draw pex datasheet

# ------------------------------------------------------------------------------
# Whole amplifier at typical
# ------------------------------------------------------------------------------

typ: $(VENV)/stamp pex
	signoff sim $(CONFIG) typ_ac --corner tt
	signoff sim $(CONFIG) typ_tran --corner tt

trim: $(VENV)/stamp pex
	signoff sim $(CONFIG) trim --corner $(CORNER)

# signoff sim prints only the figures, so the bench's tables follow from its log
MODEL_RUN := build/model/$(CORNER)

model: $(VENV)/stamp pex
	rm -rf $(MODEL_RUN)
	status=0; \
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_RUN) || status=$$?; \
	cat $(MODEL_RUN)/spec/model/$(CORNER)/command.log; \
	exit $$status

# ------------------------------------------------------------------------------
# Recorded runs outside CI
# ------------------------------------------------------------------------------

# One signoff sim a core, JOBS at once; writes doc/crossings.rst
crossings: $(VENV)/stamp pex
	python3 -m arita.crossings --jobs $(JOBS)

# Trims at -20, 27 and 85 C with the codes held over the range, RETRIM_JOBS
# signoff sim runs at once; writes doc/retrim.rst
RETRIM_JOBS ?= 2

retrim: $(VENV)/stamp pex
	python3 -m arita.retrim --jobs $(RETRIM_JOBS)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PY  ?= $(PYTHON_EXE)

# Every leaf cell has its own script, configuration and block bench.
BLOCKS := arita_bias arita_gm_in arita_tank_bias arita_tank arita_tank_lin arita_loads arita_gm_mid arita_buffer
DRAWN  := $(BLOCKS:%=build/layout/%.gds)

BENCH_arita_bias      := bias_ref
BENCH_arita_gm_in     := gm_in_gm
BENCH_arita_tank_bias := tank_current
BENCH_arita_tank      := tank_re
BENCH_arita_tank_lin  := tank_re_lin
BENCH_arita_loads     := loads_ratio
BENCH_arita_gm_mid    := gm_mid_gm
BENCH_arita_buffer    := buffer_loss

# Redrawn only when a script changes, so that runs which read the GDS are
# not left without it while another target draws.
layout-draw: $(DRAWN)

# Every run simulates Magic's extraction, as signoff extract matches it to the
# schematic, with parallel fingers merged. The merged netlist is the same
# circuit and solves several times faster.
MERGED := $(BLOCKS:%=build/pex/%.spice)

pex: $(MERGED)

build/pex/%.spice: build/layout/%.gds cells/%.spice arita/merge.py
	mkdir -p build/pex
	rm -f $@ build/extracted/$*.spice
	signoff extract layout/cells.toml $*
	python3 -m arita.merge build/extracted/$*.spice $@

# Magic returns 0 even when a script stops on an error, so the GDS is
# removed first and must exist afterwards.
build/layout/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.magic.log 2>&1
	test -s $@

# Each block: its view, DRC, LVS and extraction, and its bench at CORNER on
# the extraction. The amplifier's ai_re then runs on every drawn cell.
layout: $(BLOCKS:%=layout-%)
	signoff sim $(CONFIG) ai_re --corner $(CORNER)

layout-%: build/pex/%.spice
	$(KLAYOUT_PY) layout/plot.py build/layout/$*.gds doc/$*_layout.png
	signoff run signoff/$*.toml --only drc,lvs,pex
	signoff sim signoff/$*.toml $(BENCH_$*) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# Every configuration is signed off side by side, and each is judged even
# when another fails, so that CI shows every open item. The amplifier's run
# prints to the console and the others' logs follow it. The block runs are
# niced, so that the amplifier's long runs (ai_re above all) keep their
# cores and the blocks take the cores that it leaves idle. arita_hot holds
# the real-part rows at the slow, hot corners with typical passives.
SIDE_CONFIGS := $(BLOCKS:%=signoff/%.toml) signoff/arita_hot.toml

test: $(VENV)/stamp pex
	python3 -m pytest -q tests
	mkdir -p build/logs
	status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
		nice -n 10 signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# Reads the sign-off folders that make test leaves; writes doc/datasheet.rst
datasheet: $(VENV)/stamp
	python3 -m arita.datasheet
