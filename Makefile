CELLS := foxtdc__dlytap_1 foxtdc__welltap foxtdc__tie
CONFIG := signoff/foxtdc.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAW := tech/slice.tcl tcl/draw.tcl

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/site/foxtdc_slice.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all gds lef extract views test unit signoff clean
.SECONDEXPANSION:

all: gds lef extract

gds: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)

build/gds/%.gds: cells/$$*/$$*.tcl $(DRAW) tcl/paint.tcl
	@mkdir -p build/run/$*
	cd build/run/$* && FOXTDC_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) \
		../../../tcl/paint.tcl > paint.log 2>&1 || { cat paint.log; exit 1; }
	@grep -h "^painted\|^magic drc" build/run/$*/paint.log

build/site/foxtdc_slice.lef: tcl/lef.tcl $(DRAW)
	tclsh tcl/lef.tcl -site $@

build/lef/%.lef: cells/$$*/$$*.tcl tcl/lef.tcl $(DRAW)
	tclsh tcl/lef.tcl $< $@

# one extraction for every cell, so make -j runs it once
$(EXTRACTED) &: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice) $(CONFIG)
	signoff extract $(CONFIG) $(CELLS)

# copy rebuilt views over the committed ones
views: lef
	cp build/site/foxtdc_slice.lef tech/foxtdc_slice.lef
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done

unit:
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

test: all
	tclsh tests/all.tcl
	signoff run $(CONFIG); status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
