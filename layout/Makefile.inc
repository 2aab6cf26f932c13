# ccro layout; the GDS is build output, the PNG is committed
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout: $(BUILD)/layout/ccro.gds

$(BUILD)/layout/ccro.gds: layout/ccro.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ccro.tcl

# regenerates doc/ccro_layout.png
layout-png: $(BUILD)/layout/ccro.gds
	klayout -zz -r layout/ccro_png.py
