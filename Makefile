CONFIG ?= signoff/babrix.toml
BENCH ?= am
CORNER ?= tt
JOBS ?= 2
CROSSINGS = tt,ss_hot,ss_cold,ff_cold,ss_cold_198,ff_hot_162_lowrc,ff_hot_162_highrc,ss_lowrc,ff_highrc

export PATH := $(CURDIR)/.venv/bin:$(PATH)

# a recipe that pipes a step into tee must still fail when the step fails
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: setup test sim flow layout extract signoff lumped crossings package rc picture plots transitions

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
sim: build/amo/babrix_amo.vvp
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

# the supply switching logic as an Icarus image for the benches' d_cosim
# The wrapper goes first, so its timescale covers babrix_amo too.
build/amo/babrix_amo.vvp: rtl/babrix_amo_cosim.sv rtl/babrix_amo.sv
	mkdir -p $(@D)
	iverilog -g2012 -s babrix_amo_cosim -o $@ rtl/babrix_amo_cosim.sv rtl/babrix_amo.sv

# the supply switching logic through the stock OpenROAD flow, into build/flow
flow:
	flow/run.sh build/flow

# the drawn blocks
layout:
	python3 layout/babrix_core.py build/gds/babrix_core.gds
	python3 layout/babrix_decap.py build/gds/babrix_decap.gds
	python3 layout/babrix_rail.py build/gds/babrix_rail.gds

# The core's C-only extraction with parallel fingers merged, which signoff/babrix.toml simulates, and its
# RC extraction, from which the straps, drive nets and input nets are lumped into two copies of the
# merged netlist, one following the corner's resistor parameters and one at Magic's values; the
# decoupling array's RC extraction, merged with its series resistance lumped; the loop inductance
# estimate; the rail switch's C-only extraction merged and named after its schematic, and its RC
# extraction with each supply port's series resistance printed. The strap script reads Magic's node
# positions from signoff's extraction folder.
extract: layout
	signoff extract signoff/babrix_core.toml babrix_core
	python3 -m babrix.extraction build/extracted/babrix_core.spice build/merged/babrix_core.spice
	python3 -m babrix.probes build/merged/babrix_core.spice build/merged/babrix_core.ngs
	signoff extract signoff/babrix_core_rc.toml babrix_core
	mkdir -p build/rc
	cp build/extracted/babrix_core.spice build/rc/babrix_core.spice
	cp build/signoff/babrix_core_rc.extract.babrix_core/cells/babrix_core/rc/flat.res.ext build/rc/babrix_core.res.ext
	python3 scripts/strap_resistance.py build/rc/babrix_core.spice --places build/rc/babrix_core.res.ext \
		--regions build/gds/babrix_core.regions.json --gds build/gds/babrix_core.gds \
		--lump build/merged/babrix_core.spice build/merged/babrix_core_lumped.spice \
		--magic build/merged/babrix_core_lumped_magic.spice | tee build/rc/straps.txt
	for netlist in build/merged/babrix_core_lumped build/merged/babrix_core_lumped_magic build/rc/babrix_core; do \
		python3 -m babrix.probes $$netlist.spice $$netlist.ngs || exit 1; done
	signoff extract signoff/babrix_decap.toml babrix_decap
	python3 -m babrix.extraction build/extracted/babrix_decap.spice build/merged/babrix_decap.spice \
		--cell babrix_decap --nets supply --lump supply vss
	python3 scripts/loop_inductance.py build/gds/babrix_core.gds build/gds/babrix_decap.gds --out build/loop/loop.spice
	$(MAKE) rail
	signoff extract extra/rail_rc.toml babrix_rail
	cp build/extracted/babrix_rail.spice build/rc/babrix_rail.spice
	python3 -m babrix.extraction build/rc/babrix_rail.spice build/rc/babrix_rail_lumped.spice \
		--cell babrix_rail --nets rail --lump rail vddpa vddpa_lo | tee build/rc/rail_straps.txt

# the rail switch alone, drawn and extracted C-only with its fingers merged and named after the
# schematic, which signoff/babrix.toml simulates
rail:
	python3 layout/babrix_rail.py build/gds/babrix_rail.gds
	signoff extract extra/rail_conly.toml babrix_rail
	python3 -m babrix.extraction build/extracted/babrix_rail.spice build/merged/babrix_rail.spice \
		--cell babrix_rail --nets rail g_hi g_lo --schematic cells/babrix_rail.spice

# the whole sign-off, every configuration in signoff/, side by side; each log is printed whole once
# every run has ended, in the configurations' order
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: setup extract build/amo/babrix_amo.vvp
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; exit $$status

# every bench of the whole amplifier on the merged netlist with the straps lumped, outside CI
LUMPED = signoff sim signoff/babrix.toml -j $(JOBS) -D core=build/merged/babrix_core_lumped
lumped: extract
	mkdir -p build/lumped
	$(LUMPED) peak phic null am law sweep model package_peak package_null --samples 0 --out build/lumped/corners | tee build/lumped/corners.txt
	$(LUMPED) null --corner tt --samples 20 --out build/lumped/mismatch | tee build/lumped/mismatch.txt

# the peak, null and phic benches on Magic's RC netlist of the core, outside CI
# Magic's per-finger RC netlist makes each whole-amplifier run take about an hour on one core, so the
# runs settle for 15 cycles, which the bench's settling check still holds to 0.05 dB.
rc: extract
	signoff sim extra/rc.toml peak null phic --corner tt --samples 0 -j 3 --at settle_cycles=15 -D core=build/rc/babrix_core --out build/rc/sim | tee build/rc/sim.txt

# the layout pictures of the README and the datasheet
picture: layout
	python3 scripts/layout_picture.py build/gds/babrix_core.gds doc/layout.png
	python3 scripts/layout_picture.py build/gds/babrix_decap.gds doc/decap.png --pixels 480
	python3 scripts/layout_picture.py build/gds/babrix_rail.gds doc/rail.png --pixels 360

# the datasheet's curves, from the runs of the last make signoff
plots:
	python3 scripts/datasheet_plots.py --spec build/signoff/babrix/spec --out doc/plots

# each block's shortest bench at the range crossings of extra/crossings.toml, outside CI
# signoff prints every figure and, at each corner given, its verdict on every row with that figure
crossings: extract
	mkdir -p build
	signoff sim extra/crossings.toml rx_loop rx_startup peak phic null am --corner $(CROSSINGS) --samples 0 -j $(JOBS) | tee build/crossings.txt

# the package benches with a shorter vss bond, outside CI
package: extract
	mkdir -p build/package
	signoff sim signoff/babrix.toml package_peak -j $(JOBS) --samples 0 --corner ss_hot,ff_cold --at bond_l_vss=1n,0.5n,0.25n --out build/package/ground | tee build/package/ground.txt

# the supply switching mode's transitions beyond the sign-off's rows, outside CI: one branch's rail
# alone, both through the package, and each rail's capacitance
transitions: extract build/amo/babrix_amo.vvp
	mkdir -p build/transitions
	signoff sim signoff/babrix.toml amo_step_one package_step rail --corner tt -j $(JOBS) --out build/transitions/sim | tee build/transitions/tt.txt
