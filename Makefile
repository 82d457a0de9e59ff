# msense: benches at the typical corner, tests and sign-off

CONFIG := signoff/msense.toml
BENCHES := ac trim thd noise amp_loop servo_loop channel ringing

.PHONY: sim test unit signoff crossings lock clean

# Every bench runs even after a miss, so the whole channel's figures are printed; the target
# still fails at the end and names the benches with a missed or unmeasured row.
sim:
	@missed=""; \
	for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner typical --samples 0 || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "make sim: missed or unmeasured rows in:$$missed"; exit 1; fi

# Crossings of the supply, temperature and process ranges outside the locked corners, run
# outside CI; doc/crossings.rst records what it printed.
CROSSINGS := fast_hot_low,slow_cold_high,slow_fastpassives_cold,slow_fastpassives_hot,fast_slowpassives_cold,fast_slowpassives_hot
crossings:
	mkdir -p build
	signoff sim crossings/msense_crossings.toml ac amp_loop servo_loop channel \
		--corner $(CROSSINGS) --samples 0 --out build/crossings > build/crossings.log 2>&1; \
		status=$$?; cat build/crossings.log; exit $$status

unit:
	tclsh tests/run.tcl

signoff:
	signoff run $(CONFIG)

test: unit signoff

# refresh the project's copy of the locked limits (needs ../shared)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
