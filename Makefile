CELLS := foxtdc__dlytap_1 foxtdc__sampff_1 foxtdc__th2oh_1 foxtdc__welltap foxtdc__tie
CONFIG := signoff/foxtdc.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAW := tech/slice.tcl tcl/draw.tcl

ARRAYS := foxtdc__tdc16
TABLE := tcl/table.tcl tcl/lef.tcl tcl/files.tcl $(DRAW) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).tcl)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/site/foxtdc_slice.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
KIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfrtp_1
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)

# characterisation: one job a group of arcs of a cell at a corner
CORNERS := $(shell tclsh tech/corners.tcl)
JOBS := $(shell tclsh char/cells.tcl)
MODEL_CORNER := tt_027C_1v80
CORES := $(shell nproc)

# one job a core unless -j is given
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(CORES)
endif

CHAR := tcl/files.tcl char/spice.tcl char/measure.tcl char/waveform.tcl char/cells.tcl char/run.tcl \
	char/constraint.tcl char/flop.tcl char/point.tcl char/libread.tcl \
	tech/corners.tcl signoff/foxtdc.limits.toml
MODELS := build/models/foxtdc.lib.spice
EDGES := $(CORNERS:%=build/edges/%.data)
RESULTS := $(foreach corner,$(CORNERS),$(JOBS:%=build/char/$(corner)/%))
LIBERTY := $(CORNERS:%=build/lib/foxtdc__%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
REPORTS := $(CORNERS:%=build/reports/tap_drift_%.txt) $(CORNERS:%=build/reports/tap_column_%.txt)
APERTURE := $(CORNERS:%=build/reports/aperture_%.txt)
REPORTS += build/reports/aperture.txt

.PHONY: all gds lef extract arrays block char liberty verilog reports check-drift views test unit signoff clean FORCE
.SECONDEXPANSION:

all: gds lef extract arrays block liberty verilog reports

gds: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED) $(KIT_EXTRACTED)

build/gds/%.gds: cells/$$*/$$*.tcl $(DRAW) tcl/paint.tcl
	@mkdir -p build/run/$*
	cd build/run/$* && FOXTDC_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) \
		../../../tcl/paint.tcl > paint.log 2>&1 || { cat paint.log; exit 1; }
	@grep -h "^painted\|^magic drc" build/run/$*/paint.log

build/site/foxtdc_slice.lef: tcl/lef.tcl tcl/files.tcl $(DRAW)
	tclsh tcl/lef.tcl -site $@

build/lef/%.lef: cells/$$*/$$*.tcl tcl/lef.tcl tcl/files.tcl $(DRAW)
	tclsh tcl/lef.tcl $< $@

# one extraction for every cell, so make -j runs it once. It depends only on
# the part of the configuration that signoff extract reads, which is
# rewritten when its content changes, so that a new bench or spec row does
# not recharacterise every corner.
EXTRACTION := build/extraction.toml

$(EXTRACTION): FORCE
	tclsh tcl/extraction.tcl $(CONFIG) $@

$(EXTRACTED) &: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice) $(EXTRACTION)
	signoff extract $(CONFIG) $(CELLS)

# the kit's cells that the aperture study and the kit_delay bench run, from
# the kit's GDS; after the slices, so that two extractions never share the folder
$(KIT_EXTRACTED) &: $(EXTRACTION) | $(EXTRACTED)
	signoff extract $(CONFIG) $(KIT_CELLS)

# arrays: the macro tiled from its table, its LEF from the same table, and
# its netlist and Verilog from the function
ARRAY_VIEWS := $(foreach array,$(ARRAYS),build/gds/$(array).gds build/arrays/$(array).lef build/arrays/$(array).spice)
arrays: $(ARRAY_VIEWS)

$(ARRAYS:%=build/gds/%.gds): build/gds/%.gds: arrays/%.place tcl/tile.tcl tcl/paint.tcl $(TABLE)
	@mkdir -p build/run/$*
	cd build/run/$* && FOXTDC_ARRAY=../../../$< magic -dnull -noconsole -rcfile $(MAGICRC) \
		../../../tcl/tile.tcl > tile.log 2>&1 || { cat tile.log; exit 1; }
	@grep -h "^tiled\|^magic drc" build/run/$*/tile.log

$(ARRAYS:%=build/arrays/%.lef): build/arrays/%.lef: arrays/%.place $(TABLE)
	tclsh tcl/lef.tcl -array $< $@

$(ARRAYS:%=build/arrays/%.spice): build/arrays/%.spice: arrays/%.tcl tcl/files.tcl
	tclsh $< build/arrays

# the routed block: the tables flattened into fixed places, routed by
# OpenROAD, and its GDS assembled from the DEF and the slices' GDS
BLOCK := foxtdc_monitor
BLOCK_DIR := build/block
block: $(BLOCK_DIR)/$(BLOCK).gds

$(BLOCK_DIR)/floorplan.tcl $(BLOCK_DIR)/$(BLOCK).v &: block/$(BLOCK).block block/floorplan.tcl $(TABLE) \
		$(ARRAYS:%=arrays/%.place) $(ARRAYS:%=arrays/%.tcl)
	tclsh block/floorplan.tcl $< $(BLOCK_DIR)

$(BLOCK_DIR)/$(BLOCK).odb $(BLOCK_DIR)/$(BLOCK).def &: $(BLOCK_DIR)/floorplan.tcl $(BLOCK_DIR)/$(BLOCK).v block/route.tcl $(LEF)
	cd $(BLOCK_DIR) && openroad -no_init -exit ../../block/route.tcl > route.log 2>&1 || { tail -20 route.log; exit 1; }
	@cat $(BLOCK_DIR)/route.txt

$(BLOCK_DIR)/$(BLOCK).gds: $(BLOCK_DIR)/$(BLOCK).def block/gds.tcl $(GDS)
	rm -f $@
	cd $(BLOCK_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../block/gds.tcl > gds.log 2>&1 || { cat gds.log; exit 1; }
	@grep -h "^assembled" $(BLOCK_DIR)/gds.log

# pictures of the block in doc/block.rst: the whole block, and its left end
.PHONY: picture
picture: $(BLOCK_DIR)/$(BLOCK).gds block/picture.py
	$(PYTHON_EXE) block/picture.py $< doc/block.png 1600
	$(PYTHON_EXE) block/picture.py $< doc/block_left.png 900 -0.5 -0.5 28.0 20.9

char: $(RESULTS)
liberty: $(LIBERTY)
verilog: $(VERILOG)

# the tap's own output edges at each corner, input edges of that corner's decks
$(EDGES): build/edges/%.data: char/waveform.tcl char/spice.tcl char/measure.tcl tech/corners.tcl tcl/files.tcl $(EXTRACTED) $(MODELS)
	tclsh char/waveform.tcl $* $@

# the kit's model library holding only the devices that the slices call
$(MODELS): char/models.tcl char/spice.tcl tech/corners.tcl tcl/files.tcl signoff/foxtdc.limits.toml $(EXTRACTED)
	tclsh char/models.tcl $@ $(EXTRACTED)

$(RESULTS): build/char/%: $(CHAR) $(MODELS) $(EXTRACTED) build/edges/$$(firstword $$(subst /, ,$$*)).data
	tclsh char/run.tcl $(basename $(notdir $@)) $(subst .,,$(suffix $@)) $(notdir $(patsubst %/,%,$(dir $@))) $@

# The tap's delay tables take an entry at the point where the column reads
# them, whose load holds the flop's D; the flop's D constraints take their
# slews from the tap's tables there.
$(foreach corner,$(CORNERS),$(eval build/char/$(corner)/foxtdc__dlytap_1.delay: build/char/$(corner)/foxtdc__sampff_1.delay))
$(foreach corner,$(CORNERS),$(foreach group,setup_rise setup_fall hold_rise hold_fall,\
	$(eval build/char/$(corner)/foxtdc__sampff_1.$(group): build/char/$(corner)/foxtdc__dlytap_1.delay)))
$(foreach corner,$(CORNERS),$(eval build/char/$(corner)/foxtdc__sampff_1.capture: char/capture.tcl char/aperture.tcl char/verilog.tcl \
	$(foreach group,setup_rise setup_fall hold_rise hold_fall,build/char/$(corner)/foxtdc__sampff_1.$(group))))

build/lib/foxtdc__%.lib: $$(addprefix build/char/$$*/,$(JOBS)) build/edges/%.data char/liberty.tcl char/libread.tcl $(CHAR) $(DRAW) \
		$(foreach cell,$(CELLS),cells/$(cell)/$(cell).tcl)
	tclsh char/liberty.tcl $* build/char/$* $@

$(VERILOG) &: build/lib/foxtdc__$(MODEL_CORNER).lib char/verilog.tcl char/libread.tcl char/cells.tcl tcl/files.tcl
	tclsh char/verilog.tcl $< build/verilog

# a tap in a chain against its own table, at every corner
reports: $(REPORTS)

build/reports/tap_drift_%.txt: build/lib/foxtdc__%.lib char/drift.tcl char/libread.tcl $(CHAR) $(MODELS)
	tclsh char/drift.tcl $* $< $@ > /dev/null

# a tap of the column against its model, the tap's own slew and A plus D
build/reports/tap_column_%.txt: build/lib/foxtdc__%.lib char/column.tcl char/verilog.tcl char/libread.tcl $(CHAR) $(MODELS)
	tclsh char/column.tcl $* $< $@ > /dev/null

# the tap's tables alone against a chained tap, within 5 %
TAP_LIB := build/lib/tap/foxtdc__$(MODEL_CORNER).lib
TAP_JOBS := $(addprefix build/char/$(MODEL_CORNER)/,foxtdc__dlytap_1.delay foxtdc__dlytap_1.leakage)

$(TAP_LIB): $(TAP_JOBS) build/edges/$(MODEL_CORNER).data char/liberty.tcl char/libread.tcl $(CHAR) $(DRAW) cells/foxtdc__dlytap_1/foxtdc__dlytap_1.tcl
	@mkdir -p $(dir $@)
	tclsh char/liberty.tcl -cells foxtdc__dlytap_1 $(MODEL_CORNER) build/char/$(MODEL_CORNER) $@

check-drift: $(TAP_LIB)
	tclsh char/drift.tcl $(MODEL_CORNER) $< build/reports/check_drift.txt 0.05

# the flop's aperture and capture offset next to the kit's flop, one job a corner
.PHONY: aperture check-aperture
aperture: build/reports/aperture.txt

$(APERTURE): build/reports/aperture_%.txt: char/aperture.tcl char/kit.tcl char/constraint.tcl char/libread.tcl $(CHAR) $(EXTRACTED) \
		build/extracted/sky130_fd_sc_hd__dfrtp_1.spice build/edges/%.data \
		build/char/%/foxtdc__dlytap_1.delay build/char/%/foxtdc__sampff_1.delay
	tclsh char/aperture.tcl $* $@

build/reports/aperture.txt: $(APERTURE) char/aperture.tcl
	tclsh char/aperture.tcl -report $@ $(APERTURE)

# the Liberty's capture offset against the flip point at the typical corner
check-aperture: build/lib/foxtdc__$(MODEL_CORNER).lib build/reports/aperture_$(MODEL_CORNER).txt
	tclsh char/aperture.tcl -liberty $^

# copy rebuilt views over the committed ones
views: lef liberty verilog $(EDGES)
	cp build/site/foxtdc_slice.lef tech/foxtdc_slice.lef
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done
	mkdir -p lib && cp $(LIBERTY) lib/
	mkdir -p char/edges && cp $(EDGES) char/edges/

unit:
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

test:
	$(MAKE) all
	tclsh tests/all.tcl
	signoff run $(CONFIG); status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build

FORCE:
