MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR = build/layout
LAYOUT_CELLS = sc sch comb lane doubler lo_core
LAYOUT_SCHEMATICS = $(patsubst %,$(LAYOUT_DIR)/schematic/%.sp,$(LAYOUT_CELLS))
REDUCED_DIR = build/reduced
REDUCED_NETLISTS = $(patsubst %,$(REDUCED_DIR)/%.spice,$(LAYOUT_CELLS))

# GDS of the lo core and its cells, and the schematics that LVS reads
.PHONY: layout layout-image
layout: $(LAYOUT_DIR)/gds.stamp $(LAYOUT_SCHEMATICS) $(LAYOUT_DIR)/schematic/whole/lo_core.sp $(REDUCED_NETLISTS)

$(LAYOUT_DIR)/gds.stamp: layout/lo_core.tcl layout/extblock.py
	@mkdir -p $(LAYOUT_DIR)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lo_core.tcl </dev/null >$(LAYOUT_DIR)/magic.log 2>&1 \
	  || { grep 'lo_core.tcl:' $(LAYOUT_DIR)/magic.log >&2; exit 1; }
	for cell in $(LAYOUT_CELLS); do \
	  klayout -b -r layout/extblock.py -rd gds=$(LAYOUT_DIR)/$$cell.gds || exit 1; \
	done
	touch $@

# the wire loads are estimates for the schematic alone, so LVS goes without them
$(LAYOUT_DIR)/schematic/%.sp: cir/%.sp
	@mkdir -p $(@D)
	grep -v -w cparasitic $< > $@

# the whole core with its children, for the configurations that simulate it as one cell
$(LAYOUT_DIR)/schematic/whole/lo_core.sp: $(LAYOUT_SCHEMATICS)
	@mkdir -p $(@D)
	cat $^ > $@

# the simulated netlists: Magic's extraction with each transistor's fingers as one device
$(REDUCED_DIR)/%.spice: $(LAYOUT_DIR)/gds.stamp $(LAYOUT_SCHEMATICS) tools/reduce.tcl
	@mkdir -p $(@D)
	signoff extract layout/extract.toml $*
	tclsh tools/reduce.tcl build/extracted/$*.spice $@

layout-image: doc/img/lo_core_layout.png

doc/img/lo_core_layout.png: $(LAYOUT_DIR)/gds.stamp layout/render.py
	klayout -b -r layout/render.py -rd gds=$(LAYOUT_DIR)/lo_core.gds \
	  -rd layers=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd png=$@
