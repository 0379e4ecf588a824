# ==============================================================================
# Makefile   ARITA simulation, trim and sign-off
# ==============================================================================

CONFIG := signoff/arita.toml
CORNER ?= tt
JOBS   ?= 4
VENV   := build/venv

# Command benches run python3 from PATH, so the private environment goes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typ trim crossings retrim test layout model datasheet

# ------------------------------------------------------------------------------
# Whole amplifier at typical
# ------------------------------------------------------------------------------

typ:
	signoff sim $(CONFIG) typ_ac --corner tt
	signoff sim $(CONFIG) typ_tran --corner tt

trim: $(VENV)/stamp
	signoff sim $(CONFIG) trim --corner $(CORNER)

# ------------------------------------------------------------------------------
# Recorded runs outside CI
# ------------------------------------------------------------------------------

# One signoff sim a core, JOBS at once; writes doc/crossings.rst
crossings: $(VENV)/stamp
	python3 -m arita.crossings --jobs $(JOBS)

# Trim at 27 C, codes held at -20 C and 85 C; writes doc/retrim.rst
retrim: $(VENV)/stamp
	python3 -m arita.retrim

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
