PYTHON  ?= python3
SIGNOFF ?= signoff
RUN     ?= build/signoff/gavsa
VT_RUN  ?= build/access_vt
VT_JOBS ?= 4
DS_OUT  ?= doc

.PHONY: datasheet access_vt

datasheet:
	$(PYTHON) doc/gen_datasheet.py $(RUN) --access-vt $(VT_RUN) --out $(DS_OUT)

# read bench at ss over the supply and temperature range, for the datasheet's access plot
access_vt: build/layout/gavsa_slice.gds
	status=0; \
	$(SIGNOFF) sim signoff/gavsa.toml read --corner ss --at vdd=1.08,1.2,1.32 --at temp=-40,27,105 -j $(VT_JOBS) --out $(VT_RUN) || status=$$?; \
	git describe --always --dirty > $(VT_RUN)/commit.txt; \
	exit $$status
