# ==============================================================================
# Makefile   ARITA simulation, trim and sign-off
# ==============================================================================

CONFIG := signoff/arita.toml
CORNER ?= tt
JOBS   ?= 4
VENV   := build/venv

# Command benches run python3 from PATH, so the private environment goes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typ trim model crossings retrim test layout layout-draw datasheet

# ------------------------------------------------------------------------------
# Whole amplifier at typical
# ------------------------------------------------------------------------------

typ: $(VENV)/stamp layout-draw
	signoff sim $(CONFIG) typ_ac --corner tt
	signoff sim $(CONFIG) typ_tran --corner tt

trim: $(VENV)/stamp layout-draw
	signoff sim $(CONFIG) trim --corner $(CORNER)

# signoff sim prints only the figures, so the bench's tables follow from its log
MODEL_RUN := build/model/$(CORNER)

model: $(VENV)/stamp layout-draw
	rm -rf $(MODEL_RUN)
	status=0; \
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_RUN) || status=$$?; \
	cat $(MODEL_RUN)/spec/model/$(CORNER)/command.log; \
	exit $$status

# ------------------------------------------------------------------------------
# Recorded runs outside CI
# ------------------------------------------------------------------------------

# One signoff sim a core, JOBS at once; writes doc/crossings.rst
crossings: $(VENV)/stamp layout-draw
	python3 -m arita.crossings --jobs $(JOBS)

# Trims at -20, 27 and 85 C with the codes held over the range, RETRIM_JOBS
# signoff sim runs at once; writes doc/retrim.rst
RETRIM_JOBS ?= 2

retrim: $(VENV)/stamp layout-draw
	python3 -m arita.retrim --jobs $(RETRIM_JOBS)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

TANK_CONFIG := signoff/arita_tank.toml
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PY  ?= $(PYTHON_EXE)

BLOCKS := arita_tank
DRAWN  := $(BLOCKS:%=build/layout/%.gds)

# Redrawn only when a script changes, so that runs which read the GDS are
# not left without it while another target draws.
layout-draw: $(DRAWN)

# Magic returns 0 even when a script stops on an error, so the GDS is
# removed first and must exist afterwards.
build/layout/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.magic.log 2>&1
	test -s $@

layout: layout-draw
	$(KLAYOUT_PY) layout/plot.py build/layout/arita_tank.gds doc/arita_tank_layout.png
	signoff run $(TANK_CONFIG) --only drc,lvs,pex
	signoff extract $(TANK_CONFIG) arita_tank
	signoff sim $(TANK_CONFIG) tank_re --corner $(CORNER)
	signoff sim $(CONFIG) ai_re --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# Both configurations are signed off side by side, and each is judged even
# when the other fails, so that CI shows every open item.
test: $(VENV)/stamp layout-draw
	python3 -m pytest -q tests
	status=0; \
	signoff run $(TANK_CONFIG) > build/signoff_tank.log 2>&1 & tank=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$tank || status=1; \
	cat build/signoff_tank.log; \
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
