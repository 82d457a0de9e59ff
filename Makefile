# msense: benches at the typical corner, tests and sign-off

CONFIG := signoff/msense.toml
BENCHES := ac trim thd noise amp_loop servo_loop channel

.PHONY: sim test unit signoff lock clean

sim:
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner typical || exit 1; \
	done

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
