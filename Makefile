CONFIG ?= signoff/babrix.toml
BENCH ?= am
CORNER ?= tt
JOBS ?= 2
CROSSINGS = tt,ss_hot,ss_cold,ff_cold,ss_cold_198,ff_hot_162_lowrc,ff_hot_162_highrc,ss_lowrc,ff_highrc

export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: setup test sim layout extract signoff crossings package rc picture plots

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

# the RC extraction of the core, its strap resistance, and the peak, null and phic benches on it, outside CI
# Magic's per-finger RC netlist makes each whole-amplifier run take about an hour on one core, so the
# runs settle for 15 cycles, which the bench's settling check still holds to 0.05 dB.
rc: layout
	signoff extract extra/core_rc.toml babrix_core
	mkdir -p build/rc
	cp build/extracted/babrix_core.spice build/rc/babrix_core.spice
	$(MAKE) extract
	python3 scripts/strap_resistance.py build/rc/babrix_core.spice --lump build/merged/babrix_core.spice build/rc/lumped.spice | tee build/rc/straps.txt
	signoff sim signoff/babrix.toml peak phic null --corner tt,ss_hot,ff_cold --samples 0 -j $(JOBS) -D core_netlist=build/rc/lumped.spice --out build/rc/lumped | tee build/rc/lumped.txt
	signoff sim extra/rc.toml peak null phic --corner tt --samples 0 -j 3 --at settle_cycles=15 -D core_netlist=build/rc/babrix_core.spice --out build/rc/sim | tee build/rc/sim.txt

# the layout picture of the README
picture: layout
	python3 scripts/layout_picture.py build/gds/babrix_core.gds doc/layout.png

# the datasheet's curves, from the runs of the last make signoff
plots:
	python3 scripts/datasheet_plots.py --spec build/signoff/babrix/spec --out doc/plots

# each block's shortest bench at the range crossings of extra/crossings.toml, outside CI
# signoff prints every figure and, at each corner given, its verdict on every row with that figure
crossings:
	mkdir -p build
	signoff sim extra/crossings.toml rx_loop rx_startup peak phic null am --corner $(CROSSINGS) --samples 0 -j $(JOBS) | tee build/crossings.txt

# supply package study, outside CI
# The package's supply resonance rings for longer than the usual 30 cycles, so every run settles for
# 100. Runs that fail their checks are part of the study, and tee keeps make going.
PACKAGE = signoff sim extra/package.toml package_peak package_null -j $(JOBS) --at settle_cycles=100
package:
	mkdir -p build/package
	signoff sim extra/package.toml peak null -j $(JOBS) --at settle_cycles=100 --corner tt,ss_hot,ff_cold --samples 0 --out build/package/ideal | tee build/package/ideal.txt
	$(PACKAGE) --corner tt --at decoupling=0,30p,50p,100p,300p,1n,3n --out build/package/sweep | tee build/package/sweep.txt
	$(PACKAGE) --corner ss_hot,ff_cold --at decoupling=300p --out build/package/corners | tee build/package/corners.txt
	$(PACKAGE) --corner tt --at decoupling=300p --at decoupling_esr=0.3,1 --out build/package/esr | tee build/package/esr.txt
	$(PACKAGE) --corner tt --at decoupling=300p --at decoupling_esl=10p,20p,50p,100p --out build/package/loop | tee build/package/loop.txt
	$(PACKAGE) --corner tt --at decoupling=300p --at decoupling_vdd=30p,100p --out build/package/vdd | tee build/package/vdd.txt
	signoff sim extra/package.toml package_peak -j $(JOBS) --at settle_cycles=100 --corner ss_hot --at decoupling=300p,3n --at bond_l_vss=1n,0.5n,0.25n --out build/package/ground | tee build/package/ground.txt
