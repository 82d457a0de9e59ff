# msense: benches at the typical corner, tests and sign-off

CONFIG := signoff/msense.toml
BENCHES := ac trim thd noise amp_loop servo_loop channel ringing boot_ac model

.PHONY: sim test unit signoff crossings lock clean layout layout-png plots plots-test model-records datasheet-table

# Every bench runs even after a miss, so the whole channel's figures are printed; the target
# still fails at the end and names the benches with a missed or unmeasured row. The benches
# simulate integrator1's extracted layout, so it is drawn first.
sim: layout
	@missed=""; \
	for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner typical --samples 0 || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "make sim: missed or unmeasured rows in:$$missed"; exit 1; fi

# Crossings of the supply, temperature and process ranges outside the locked corners, run
# outside CI; doc/crossings.rst records what it printed. The drawn integrator1 also runs at the
# hot corners of fast passives at both supply ends. Both runs go on after a miss.
CROSSINGS := fast_hot_low,slow_cold_high,slow_fastpassives_cold,slow_fastpassives_hot,fast_slowpassives_cold,fast_slowpassives_hot
INTEGRATOR1_CROSSINGS := $(CROSSINGS),fast_hot_high,slow_fastpassives_hot_low
crossings: layout
	status=0; \
	signoff sim crossings/msense_crossings.toml ac amp_loop servo_loop channel \
		--corner $(CROSSINGS) --samples 0 --out build/crossings > build/crossings.log 2>&1 || status=1; \
	cat build/crossings.log; \
	signoff sim crossings/msense_integrator1_crossings.toml integrator1_loop \
		--corner $(INTEGRATOR1_CROSSINGS) --samples 0 --out build/crossings_integrator1 \
		> build/crossings_integrator1.log 2>&1 || status=1; \
	cat build/crossings_integrator1.log; \
	exit $$status

# integrator1 drawn: Magic places and wires the kit's devices, then the resistors get the layers
# that Magic leaves out of its GDS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/msense_integrator1.tcl build/layout/msense_integrator1.gds \
		> build/layout/magic.log 2>&1 < /dev/null || { tail -20 build/layout/magic.log; exit 1; }
	grep -q "^msense_integrator1:" build/layout/magic.log
	! grep -q "stub clash" build/layout/magic.log
	python3 layout/resistor_layers.py build/layout/msense_integrator1.gds

layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/layout/msense_integrator1.gds -rd png=doc/msense_integrator1.png

unit:
	tclsh tests/run.tcl
	tclsh tests/model.tcl
	tclsh tests/plots.tcl

# Records too long for CI, from the model at the parameters of model bench runs: the four corners,
# and the typical corner at other temperatures for the trim code held from 27 C. Results go to
# build/model, and their tables to doc/model_records.rst, which doc/datasheet.rst includes.
MODEL_TEMPERATURES := 0,55,85,110
model-records: layout
	mkdir -p build/model
	signoff sim $(CONFIG) model --corner typical,slow,slow_cold,fast --samples 0 -j 4 \
		--out build/model/corners > build/model/corners.log 2>&1 || { tail -20 build/model/corners.log; exit 1; }
	signoff sim $(CONFIG) model --corner typical --at temp=$(MODEL_TEMPERATURES) --samples 0 -j 4 \
		--out build/model/temperatures > build/model/temperatures.log 2>&1 || { tail -20 build/model/temperatures.log; exit 1; }
	tclsh scripts/model_records.tcl build/model/corners/spec/model build/model/temperatures/spec/model build/model \
		"make model-records"
	cp build/model/model_records.rst doc/model_records.rst

# The datasheet's row table from the last `signoff run` of both configurations; RUN names that run.
datasheet-table:
	@if [ -z "$(RUN)" ]; then echo "datasheet-table: give RUN=\"the run that made build/signoff\""; exit 1; fi
	tclsh scripts/datasheet.tcl doc/datasheet_rows.rst "$(RUN)" build/signoff

# Datasheet plots from the last `signoff run` and the model's THD table. gnuplot-nox comes from
# Debian when gnuplot is missing.
plots:
	command -v gnuplot >/dev/null || { apt-get update -qq && \
		DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	tclsh scripts/plots.tcl build/signoff/msense/spec build/model doc/plots

plots-test:
	command -v gnuplot >/dev/null || { apt-get update -qq && \
		DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	tclsh tests/plots.tcl

# Both runs go on after a failure, so the second verdict is printed too.
signoff: layout
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/msense_integrator1.toml || status=1; \
	exit $$status

test: unit signoff

# refresh the project's copy of the locked limits (needs ../shared)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
