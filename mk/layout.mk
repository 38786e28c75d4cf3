# Drawn blocks: Magic scripts to GDS (the GDS is never committed)

MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BUILD := build/layout
DRAWN := ota1 integrator1 bias ota2 ota_adder integrator2 adder
# procedures and floorplans that several block scripts source
SHARED := $(filter-out $(DRAWN:%=layout/%.tcl),$(wildcard layout/*.tcl))

.PHONY: layout extract

layout: $(DRAWN:%=$(LAYOUT_BUILD)/%.gds)

# Every drawn block is simulated from its extraction with each transistor's fingers merged into one
# instance (modulator/fingers.py); the configurations name these netlists in their extracted keys.
extract: $(DRAWN:%=build/merged/%.spice)

build/merged/%.spice: $(LAYOUT_BUILD)/%.gds $(wildcard cells/*.spice) layout/extract.toml modulator/fingers.py
	signoff extract layout/extract.toml $*
	$(PYTHON) -m modulator.fingers build/extracted/$*.spice $@

# subcells that a block reads from their GDS
$(LAYOUT_BUILD)/integrator1.gds: $(LAYOUT_BUILD)/ota1.gds
$(LAYOUT_BUILD)/integrator2.gds: $(LAYOUT_BUILD)/ota2.gds
$(LAYOUT_BUILD)/adder.gds: $(LAYOUT_BUILD)/ota_adder.gds

# Magic writes a block's cells into its working folder, and the device generator may give two
# scripts the same cell name, so every script runs in a folder of its own with copies of the
# subcells' GDS.
$(LAYOUT_BUILD)/%.gds: layout/%.tcl $(SHARED)
	rm -rf $(LAYOUT_BUILD)/$*
	mkdir -p $(LAYOUT_BUILD)/$*
	$(if $(filter %.gds,$^),cp $(filter %.gds,$^) $(LAYOUT_BUILD)/$*/)
	cd $(LAYOUT_BUILD)/$* && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	mv $(LAYOUT_BUILD)/$*/$*.gds $@
	test -s $@
