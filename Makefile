PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= 8
CORNER  ?= ss
SLICE   := build/layout/gavsa_slice.gds

.PHONY: typ corners mc sweep trim codes energy pincap crossings bist flow layout test pytest signoff gen

# checkerboard, inverse row 2, all 64 words read back at 200 MHz, tt
typ: $(SLICE)
	$(SIGNOFF) sim signoff/gavsa.toml pattern --corner tt

corners: $(SLICE)
	$(SIGNOFF) sim signoff/gavsa.toml pattern -j $(JOBS)

# 30 fixed seeds of the offset bench and of the column's split at every corner
mc: $(SLICE)
	for c in tt ss ff sf fs; do \
	  $(SIGNOFF) sim signoff/gavsa.toml offset --corner $$c --samples 30 -j $(JOBS) --out build/mc/offset_$$c || exit 1; \
	  $(SIGNOFF) sim signoff/gavsa.toml colsplit --corner $$c --samples 30 -j $(JOBS) --out build/mc/colsplit_$$c || exit 1; \
	done

# the read bench at all eight codes at every corner
sweep: $(SLICE)
	$(SIGNOFF) sim signoff/gavsa.toml read --at code_sel=0,1,2,3,4,5,6,7 -j $(JOBS) --out build/sweep

# the production trim search at one corner: its code and margin; fails where the table differs.
# signoff's verdict on the rows is left to the report, which reads the search's own record.
trim: $(SLICE)
	-$(SIGNOFF) sim signoff/gavsa.toml trim --corner $(CORNER) --out build/trim/$(CORNER)
	$(PYTHON) model/report.py build/trim/$(CORNER)/spec/trim/$(CORNER)/trim.json

# the search at every corner, then the trim table from it
codes: $(SLICE)
	-$(SIGNOFF) sim signoff/gavsa.toml trim -j $(JOBS) --out build/trim/all
	$(PYTHON) trim/gen_codes.py build/trim/all/spec/trim

# read energy split by block, tt
energy: $(SLICE) benches/energy.sp
	$(SIGNOFF) sim signoff/gavsa.toml energy --corner tt --out build/energy

benches/energy.sp: benches/gen_energy.py benches/read.sp cells/gavsa.sp cells/gavsa_rowdec.sp cells/gavsa_ctrl.sp
	$(PYTHON) benches/gen_energy.py

# input pin capacitance at tt, for the datasheet's pin table
PINCAP_CONFIG ?= signoff/gavsa.toml
PINCAP_RUN    ?= build/pincap

pincap: $(SLICE)
	status=0; \
	$(SIGNOFF) sim $(PINCAP_CONFIG) pincap --corner tt --out $(PINCAP_RUN) || status=$$?; \
	git describe --always --dirty > $(PINCAP_RUN)/commit.txt; \
	exit $$status

# each block's shortest bench at slow and cold, and at fast and hot at low supply
crossings: $(SLICE)
	fail=0; \
	$(SIGNOFF) sim signoff/gavsa.toml read chain offset write --corner ss --at temp=-40 --samples 2 -j $(JOBS) --out build/crossings/ss_cold || fail=1; \
	$(SIGNOFF) sim signoff/gavsa.toml read chain offset write --corner ff --at vdd=1.08 --at temp=105 --samples 2 -j $(JOBS) --out build/crossings/ff_hot_low || fail=1; \
	exit $$fail

# the BIST's Icarus bench: March C-, checkerboard, stuck bits and reset
bist:
	bash benches/bist.sh build/bist

# the BIST through the stock OpenROAD flow on ihp-sg13g2, then its routed picture
flow:
	bash rtl/flow/run.sh
	cp build/flow/bist_routed.png doc/bist_routed.png

# draws the slice, then DRC, LVS, extraction and its own rows (signoff/slice.toml)
include layout/layout.mk

# the datasheet from a named run, and the access plot's sweep over V and T
include doc/datasheet.mk

test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/gavsa.toml -j $(JOBS)

gen:
	$(PYTHON) cells/levels.py
	$(PYTHON) benches/gen_ic.py
	$(PYTHON) benches/gen_pattern.py
	$(PYTHON) benches/gen_energy.py
