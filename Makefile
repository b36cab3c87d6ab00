CONFIG ?= signoff/babrix.toml
BENCH ?= am
CORNER ?= tt
JOBS ?= 2

export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: setup test sim layout extract signoff crossings package rc picture

# python environment, with the klayout module for the layout script
setup: .venv/installed

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/python -m pip install -q --upgrade pip
	.venv/bin/python -m pip install -q -e ".[test,plot,layout]"
	touch $@

test: setup
	python3 -m pytest -q

# one bench at one corner, while designing
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

# the drawn core, and its C-only extraction with parallel fingers merged
layout:
	python3 layout/babrix_core.py build/gds/babrix_core.gds

extract: layout
	signoff extract signoff/babrix_core.toml babrix_core
	python3 -m babrix.extraction build/extracted/babrix_core.spice build/merged/babrix_core.spice

# the whole sign-off, every configuration in signoff/
signoff: setup extract
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || status=1; done; exit $$status

# each block's shortest bench at the range crossings of extra/crossings.toml, outside CI
crossings:
	python3 scripts/crossings.py extra/crossings.toml -j $(JOBS)
