RECORDS := build/records

.PHONY: records
records: rtl
	@mkdir -p $(RECORDS)
	/usr/bin/time -f "cpu_s = %U" -o $(RECORDS)/mixdown_slow_time.txt \
	  signoff sim signoff/ondquad.toml mixdown --corner slow | tee $(RECORDS)/mixdown_slow.txt
	signoff sim signoff/ondquad.toml mixdown --corner fast | tee $(RECORDS)/mixdown_fast.txt
	cat $(RECORDS)/mixdown_slow_time.txt
