CONFIG ?= signoff/babrix.toml
BENCH ?= am
CORNER ?= tt
JOBS ?= 2

.PHONY: sim test signoff setup package

# one bench at one corner, while designing
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

test:
	python3 -m pytest -q

# the whole sign-off, every configuration in signoff/
signoff:
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

setup:
	python3 -m venv .venv && .venv/bin/python -m pip install -e ".[test,plot]"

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
