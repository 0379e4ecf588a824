# ==============================================================================
# Makefile   ARITA simulation, trim and sign-off
# ==============================================================================

CONFIG := signoff/arita.toml
CORNER ?= tt
VENV   := build/venv

# Command benches run python3 from PATH, so the private environment goes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typ trim test layout model datasheet

# ------------------------------------------------------------------------------
# Whole amplifier at typical
# ------------------------------------------------------------------------------

typ: $(VENV)/stamp
	signoff sim $(CONFIG) typ_ac --corner tt
	signoff sim $(CONFIG) typ_tran --corner tt

trim: $(VENV)/stamp
	signoff sim $(CONFIG) trim --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: $(VENV)/stamp
	python3 -m pytest -q tests
	signoff run $(CONFIG)

$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Not built yet
# ------------------------------------------------------------------------------

layout model datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1
