CONFIG := signoff/saverect.toml
SIM := signoff sim $(CONFIG)

.PHONY: sim startup test tests signoff devices cmp clean

# MAIN BENCH AT TYPICAL
sim:
	$(SIM) rect --corner typical --samples 0

startup:
	$(SIM) startup --corner slow --samples 0

# PROJECT TESTS, THEN SIGN-OFF
test: tests signoff

tests:
	tclsh tests/run.tcl

signoff:
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

# DESIGN BENCHES
devices:
	for corner in typical slow fast; do $(SIM) devices --corner $$corner --samples 0 || exit 1; done

cmp:
	$(SIM) cmp_delay --corner typical --samples 0
	$(SIM) cmp_delay --corner slow --at vdd=4.0 --samples 0
	$(SIM) cmp_lowsupply --corner slow --samples 0

clean:
	rm -rf build
