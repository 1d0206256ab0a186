RECORDS := build/records

.PHONY: records
records: rtl
	@mkdir -p $(RECORDS)
	/usr/bin/time -f "cpu_s = %U" -o $(RECORDS)/mixdown_slow_time.txt \
	  signoff sim signoff/ondquad.toml mixdown --corner slow | tee $(RECORDS)/mixdown_slow.txt
	signoff sim signoff/ondquad.toml mixdown --corner fast | tee $(RECORDS)/mixdown_fast.txt
	cat $(RECORDS)/mixdown_slow_time.txt

# whole macro at every crossing. A failed run is noted in its log and in the table, and fails the target.
CROSSINGS := tt_1v08_m20 tt_1v32_85 tt_1v08_85 tt_1v32_m20 tt_1v20_27 \
  ss_1v08_m20 ss_1v32_85 ss_1v08_85 ss_1v32_m20 ss_1v20_27 \
  ff_1v08_m20 ff_1v32_85 ff_1v08_85 ff_1v32_m20 ff_1v20_27 \
  ss_bcs_1v08_m20 ff_wcs_1v32_85
RECORD_JOBS ?= 2
CROSSING_DIR := $(RECORDS)/crossings
CROSSING_LOGS := $(foreach corner,$(CROSSINGS),$(CROSSING_DIR)/mixdown/$(corner).log $(CROSSING_DIR)/tails/$(corner).log)

.PHONY: crossings crossing-runs
crossings: rtl
	rm -rf $(CROSSING_DIR)
	$(MAKE) --no-print-directory -j$(RECORD_JOBS) crossing-runs
	tclsh tcl/records.tcl crossings $(CROSSING_DIR) $(CROSSINGS) > $(RECORDS)/crossings.md; \
	  status=$$?; cat $(RECORDS)/crossings.md; exit $$status

crossing-runs: $(CROSSING_LOGS)

$(CROSSING_DIR)/mixdown/%.log:
	@mkdir -p $(@D)
	signoff sim records/crossings.toml mixdown --corner $* -j 1 --out $(CROSSING_DIR)/mixdown/$* > $@ 2>&1 \
	  || echo "run failed, exit $$?" >> $@

# the tail currents come from device probes, which need the schematic names
$(CROSSING_DIR)/tails/%.log:
	@mkdir -p $(@D)
	signoff sim records/crossings.toml tails --corner $* --schematic -j 1 --out $(CROSSING_DIR)/tails/$* > $@ 2>&1 \
	  || echo "run failed, exit $$?" >> $@

# mismatch samples of the mixdown bench, seeded by signoff
MISMATCH_CORNERS := typical slow fast
MISMATCH_SAMPLES ?= 10
MISMATCH_DIR := $(RECORDS)/mismatch

.PHONY: mismatch mismatch-runs
mismatch: rtl
	rm -rf $(MISMATCH_DIR)
	$(MAKE) --no-print-directory -j$(RECORD_JOBS) mismatch-runs
	tclsh tcl/records.tcl mismatch $(MISMATCH_DIR) $(MISMATCH_SAMPLES) $(MISMATCH_CORNERS) > $(RECORDS)/mismatch.md; \
	  status=$$?; cat $(RECORDS)/mismatch.md; exit $$status

mismatch-runs: $(foreach corner,$(MISMATCH_CORNERS),$(MISMATCH_DIR)/$(corner).log)

$(MISMATCH_DIR)/%.log:
	@mkdir -p $(@D)
	signoff sim records/mismatch.toml mixdown --corner $* --samples $(MISMATCH_SAMPLES) -j 1 \
	  --out $(MISMATCH_DIR)/$* > $@ 2>&1 || echo "run failed, exit $$?" >> $@

# trim codes 0, 8 and 15 at typical
.PHONY: steps
steps: rtl
	@mkdir -p $(RECORDS)
	signoff sim signoff/ondquad.toml steps --corner typical -j 1 --out $(RECORDS)/steps | tee $(RECORDS)/steps.txt

# limiter gates and lane outputs at ff, 1.08 V, 85 C, at the normal lo and with the lo lowered
.PHONY: limiter
limiter: rtl
	@mkdir -p $(RECORDS)
	signoff sim records/crossings.toml limiter --corner ff_1v08_85 -j 1 --out $(RECORDS)/limiter > $(RECORDS)/limiter.txt; \
	  status=$$?; cat $(RECORDS)/limiter.txt; exit $$status

# the production trim search run on the transistors at typical
.PHONY: trim-transistors
trim-transistors: rtl
	@mkdir -p $(RECORDS)
	signoff sim signoff/ondquad.toml trim_transistors --corner typical --samples 0 -j 1 \
	  --out $(RECORDS)/trim_transistors | tee $(RECORDS)/trim_transistors.txt

# extracted wiring of the 1.2 GHz nodes of the drawn lo core against their budgets
.PHONY: wiring
# (make layout extracts it on the way to build/reduced/lo_core.spice)
wiring: layout
	@mkdir -p $(RECORDS)
	tclsh tcl/wiring.tcl build/extracted/lo_core.spice > $(RECORDS)/wiring.md.tmp \
	  || { rm -f $(RECORDS)/wiring.md.tmp; exit 1; }
	mv $(RECORDS)/wiring.md.tmp $(RECORDS)/wiring.md
	cat $(RECORDS)/wiring.md

# the model characterised at typical against the transistors at code pairs it does not hold
.PHONY: model-check
model-check: rtl
	@mkdir -p $(RECORDS)
	rm -rf $(RECORDS)/model_check
	signoff sim signoff/ondquad.toml model_check --corner typical --samples 0 -j 1 \
	  --out $(RECORDS)/model_check > $(RECORDS)/model_check.log 2>&1 \
	  || echo "run failed, exit $$?" >> $(RECORDS)/model_check.log
	tclsh tcl/records.tcl model_check $(RECORDS)/model_check.log \
	  $(RECORDS)/model_check/spec/model_check/typical/command.log > $(RECORDS)/model_check.md; \
	  status=$$?; cat $(RECORDS)/model_check.md; exit $$status
