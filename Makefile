CONFIG ?= signoff/babrix.toml
BENCH ?= am
CORNER ?= tt
JOBS ?= 2

.PHONY: sim test signoff setup

# one bench at one corner, while designing
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

test:
	python3 -m pytest -q

# the whole sign-off, every configuration in signoff/
signoff:
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# each block's shortest bench at the range crossings of extra/crossings.toml, outside CI
.PHONY: crossings
crossings:
	python3 scripts/crossings.py extra/crossings.toml -j $(JOBS)

setup:
	python3 -m venv .venv && .venv/bin/python -m pip install -e ".[test,plot]"
