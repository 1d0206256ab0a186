TRIM_REG_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
TRIM_REG_CELLS_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: rtl
rtl: build/trim_reg.v build/trim_reg_cells.sp

build/trim_reg.v: rtl/trim_reg.sv tools/synth_trim_reg.tcl $(TRIM_REG_LIBERTY)
	@mkdir -p $(@D)
	rm -f $@
	yosys -q -l build/trim_reg_synth.log -c tools/synth_trim_reg.tcl
	@test -s $@ || { echo "yosys wrote no $@" >&2; exit 1; }

build/trim_reg_cells.sp: build/trim_reg.v tools/spice_trim_reg.tcl cir/ondquad.sp $(TRIM_REG_CELLS_SPICE)
	rm -f $@
	yosys -q -l build/trim_reg_spice.log -c tools/spice_trim_reg.tcl
	@test -s $@ || { echo "yosys wrote no $@" >&2; exit 1; }

# the register through the stock OpenROAD flow, in the bench folder that signoff gives it
.PHONY: flow
flow:
	signoff sim signoff/ondquad.toml logic_flow -j 2 --out build/flow

# register bench around the model, outside signoff
.PHONY: logic
logic:
	sh tools/logic_bench.sh build/logic
	@grep -q '^failures = 0$$' build/logic/trim_reg_tb.log
