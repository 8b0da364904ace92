PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)

.PHONY: typical check test layout extract signoff gmid bench results plots crossings mismatch startup_hazard clean

typical: extract
	signoff sim signoff/notrect.toml rectifier --corner tt

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# GDS of every leaf and the macro, the bridge's contact resistance and its subcircuits for the switch testbench
layout:
	$(PYTHON) layout/notrect.py

# the macro's extraction, and the copy that the benches simulate with each group of parallel fingers merged and
# the bridge's contact resistance from make layout (build/contacts.txt) placed
extract: layout
	signoff extract signoff/notrect_macro.toml notrect
	$(PYTHON) layout/fingers.py build/extracted/notrect.spice build/contacts.txt build/simulated/notrect.spice

signoff: extract
	@set -e; for config in $(filter-out $(LOCKED),$(CONFIGS)); do \
		echo "signoff run $$config"; signoff run $$config; done

gmid:
	$(PYTHON) notrect/gmid.py --corner tt
	$(PYTHON) notrect/gmid.py --corner slow_cold

# one bench at one corner while designing: make bench BENCH=switch CORNER=slow_cold
BENCH ?= switch
CORNER ?= tt
bench: extract
	signoff sim signoff/notrect.toml $(BENCH) --corner $(CORNER)

# start-up from zero charge at fixed codes with its gate-low check alone, the command of a planted fault
HAZARD_CORNER ?= tt
startup_hazard: extract
	signoff sim signoff/notrect.toml startup_hazard --corner $(HAZARD_CORNER)

# README tables and datasheet plots from the last whole run
results:
	$(PYTHON) notrect/results.py build/signoff/notrect --prediction doc/turn_off_prediction.rst

plots: layout
	$(PYTHON) notrect/plots.py build/signoff/notrect doc
	$(PYTHON) layout/picture.py

# each block's shortest testbench, nominal, at the crossings of the specification's ranges (outside CI)
crossings: extract
	$(PYTHON) notrect/crossings.py --jobs 4

# the rectifier testbench over 30 mismatch samples at fast_hot and at ss, 70 C, low drive (outside CI)
mismatch: extract
	$(PYTHON) notrect/mismatch.py --jobs 6

clean:
	rm -rf build
