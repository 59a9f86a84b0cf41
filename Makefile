# GAVSA: the main job, the tests, and the generated netlists and stimuli.
PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= 8

.PHONY: typ corners mc test pytest signoff gen

# The main job: checkerboard to all 64 words, its inverse to row 2, all 64 read back at 200 MHz, tt.
typ:
	$(SIGNOFF) sim signoff/gavsa.toml pattern --corner tt

# The main job at every corner (each with its own trim code).
corners:
	$(SIGNOFF) sim signoff/gavsa.toml pattern -j $(JOBS)

# Fixed-seed mismatch of the sense path: the offset bench, 30 seeds, at each corner.
mc:
	for c in tt ss ff sf fs; do \
	  $(SIGNOFF) sim signoff/gavsa.toml offset --corner $$c --samples 30 -j $(JOBS) --out build/signoff/mc_$$c || exit 1; \
	done

# The tests: pytest, then the whole sign-off (every bench at every corner, the planted faults).
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/gavsa.toml -j $(JOBS)

# Regenerate the generated files (each says so in its first line) from their generators.
gen:
	$(PYTHON) cells/levels.py
	$(PYTHON) benches/gen_ic.py
	$(PYTHON) benches/gen_pattern.py
