DATASHEET := build/datasheet
MIXDOWN_TYPICAL := build/signoff/ondquad.sim.mixdown/spec/mixdown/typical/mixdown.raw
MODEL_TYPICAL := $(DATASHEET)/model/spec/model_trim/typical/test/parameters.txt

# plots of doc/img, from typical mixdown and model_trim runs and the values of the last signoff run
.PHONY: datasheet
datasheet: rtl
	@mkdir -p $(DATASHEET)
	signoff sim signoff/ondquad.toml mixdown --corner typical
	tclsh tools/datasheet_waves.tcl $(MIXDOWN_TYPICAL) 50e-9 75e-9 $(DATASHEET)/waves_typical.csv
	python3 tools/plot_datasheet.py baseband $(DATASHEET)/waves_typical.csv doc/img/baseband_typical.png
	python3 tools/plot_datasheet.py corners build/signoff/ondquad/spec/values.csv signoff/ondquad.limits.toml doc/img/corners.png
	signoff sim signoff/ondquad.toml model_trim --corner typical --samples 0 -j 1 --out $(DATASHEET)/model
	tclsh tools/datasheet_codes.tcl $(MODEL_TYPICAL) $(DATASHEET)/codes $(DATASHEET)/codes.csv
	python3 tools/plot_datasheet.py codes $(DATASHEET)/codes.csv doc/img/trim_codes.png
	python3 tools/plot_datasheet.py trim build/signoff/ondquad/spec/values.csv doc/img/trim_samples.png

# the README's results table, from the spec table of the last signoff run
.PHONY: readme-table
readme-table:
	tclsh tools/readme_table.tcl build/signoff/ondquad/spec/table.md README.md
