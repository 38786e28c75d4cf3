# Drawn first integrator: Magic scripts to .mag and GDS (the GDS is never committed)

MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BUILD := build/layout

.PHONY: layout

layout: $(LAYOUT_BUILD)/integrator1.gds

# Magic writes its cells into the working folder, so each script runs inside build/layout
$(LAYOUT_BUILD)/ota1.gds: layout/ota1.tcl
	@mkdir -p $(LAYOUT_BUILD)
	cd $(LAYOUT_BUILD) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ota1.tcl < /dev/null > ota1.log 2>&1 || { tail -20 ota1.log; exit 1; }
	test -s $@

$(LAYOUT_BUILD)/integrator1.gds: layout/integrator1.tcl $(LAYOUT_BUILD)/ota1.gds
	cd $(LAYOUT_BUILD) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/integrator1.tcl < /dev/null > integrator1.log 2>&1 || { tail -20 integrator1.log; exit 1; }
	test -s $@
