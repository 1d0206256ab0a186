DATASHEET := build/datasheet
MIXDOWN_TYPICAL := build/signoff/ondquad.sim.mixdown/spec/mixdown/typical/mixdown.raw

# plots of doc/img, from a typical mixdown run and the values of the last signoff run
.PHONY: datasheet
datasheet: rtl
	@mkdir -p $(DATASHEET)
	signoff sim signoff/ondquad.toml mixdown --corner typical
	tclsh tools/datasheet_waves.tcl $(MIXDOWN_TYPICAL) 50e-9 75e-9 $(DATASHEET)/waves_typical.csv
	python3 tools/plot_datasheet.py baseband $(DATASHEET)/waves_typical.csv doc/img/baseband_typical.png
	python3 tools/plot_datasheet.py corners build/signoff/ondquad/spec/values.csv signoff/ondquad.limits.toml doc/img/corners.png
