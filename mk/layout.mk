# LAYOUT
# Each block has its own script, and the top cell places their GDS. The LEF
# abstract and the schematic for LVS of the whole macro come from the same
# sources.

PYTHON_EXE ?= python3
GDS := build/gds
MACRO_PINS := rf_in div_out sel0 sel1 test mc pd cnt_clk vdd vss

.PHONY: layout layout-png
layout: $(GDS)/coqdiv8.gds build/lef/coqdiv8.lef build/spice/coqdiv8.sp

$(GDS)/coqdiv8_core.gds: layout/core.py layout/draw.py
	@mkdir -p $(GDS)
	$(PYTHON_EXE) layout/core.py $@

$(GDS)/coqdiv8_inamp_bias.gds $(GDS)/coqdiv8_inamp_inv.gds &: layout/inamp.py layout/draw.py
	@mkdir -p $(GDS)
	$(PYTHON_EXE) layout/inamp.py $(GDS)

$(GDS)/coqdiv8_outmux.gds: layout/outmux.py layout/draw.py
	@mkdir -p $(GDS)
	$(PYTHON_EXE) layout/outmux.py $@

$(GDS)/coqdiv8.gds: layout/top.py layout/draw.py $(GDS)/coqdiv8_core.gds $(GDS)/coqdiv8_inamp_bias.gds \
		$(GDS)/coqdiv8_inamp_inv.gds $(GDS)/coqdiv8_outmux.gds
	$(PYTHON_EXE) layout/top.py $@ $(GDS)

build/lef/coqdiv8.lef: $(GDS)/coqdiv8.gds layout/lef.py
	@mkdir -p build/lef
	$(PYTHON_EXE) layout/lef.py $< $@ $(MACRO_PINS)

build/spice/coqdiv8.sp: layout/lvs_netlist.py $(wildcard spice/*.sp)
	$(PYTHON) layout/lvs_netlist.py spice/coqdiv8.sp $@

layout-png: doc/coqdiv8_layout.png doc/coqdiv8_core_layout.png

doc/coqdiv8_layout.png: $(GDS)/coqdiv8.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

doc/coqdiv8_core_layout.png: $(GDS)/coqdiv8_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@
