MAGIC_RC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

build/layout/gavsa_slice.gds: layout/slice.tcl cells/gavsa_bitcell.sp cells/gavsa_pre.sp cells/gavsa_colmux.sp cells/gavsa_wdrv.sp cells/gavsa_sa.sp cells/gavsa_dout.sp
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/slice.tcl </dev/null

build/layout/gavsa_slice.sp: layout/schematic.py cells/gavsa_slice.sp cells/gavsa_bitcell.sp cells/gavsa_pre.sp cells/gavsa_colmux.sp cells/gavsa_wdrv.sp cells/gavsa_sa.sp cells/gavsa_dout.sp
	$(PYTHON) layout/schematic.py $@

doc/slice.png: build/layout/gavsa_slice.gds layout/png.py
	$(PYTHON) layout/png.py $< $@ 400

layout: build/layout/gavsa_slice.gds build/layout/gavsa_slice.sp
	$(SIGNOFF) run signoff/slice.toml
