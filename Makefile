CONFIG := signoff/saverect.toml
CORE := signoff/saverect_core.toml
CROSSINGS := benches/crossings.toml
COMMA := ,
SIM := signoff sim $(CONFIG)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: sim startup recover test tests model sweeps plots plots_sweeps layout layout_png extract antenna signoff devices cmp sup crossings clean

# MAIN BENCH AT TYPICAL
sim: extract
	$(SIM) rect --corner typical --samples 0

startup: extract
	$(SIM) startup --corner slow --samples 0

# Rows recover and recover_early run at slow alone in CI. The other corners
# of the lowest amplitude take six more runs of about ten CPU-minutes each.
# The second set runs even when the first fails, and the target then fails.
recover: extract
	$(SIM) recover --corner slow,slow_hot,fast_hot_low --at loss=20,40 --at after=50 --samples 0 -j 6 \
		--out build/recover/late; \
	late=$$?; \
	$(SIM) recover --corner slow,slow_hot,fast_hot_low --at loss=20 --at after=15 --samples 0 -j 3 \
		--out build/recover/early; \
	early=$$?; \
	[ $$late -eq 0 ] && [ $$early -eq 0 ]

# PROJECT TESTS, MODEL AND LAYOUT, THEN SIGN-OFF
test: tests model extract antenna signoff

tests:
	tclsh tests/run.tcl

# VERILOG-A MODEL
model: build/model/saverect.osdi

build/model/saverect.osdi: model/saverect.va
	mkdir -p build/model
	openvaf $< -o $@

# MODEL SWEEPS
# Each corner's run leaves sweeps.txt and failed.txt in its folder, copied here
# under the corner's name. A failed point fails the target after the copies.
sweeps: model extract
	$(SIM) sweeps --corner typical,slow,fast --samples 0 -j 3 --out build/sweeps/runs; \
	status=$$?; \
	for corner in typical slow fast; do \
		cp build/sweeps/runs/spec/sweeps/$$corner/sweeps.txt build/sweeps/$$corner.txt || exit 1; \
		cp build/sweeps/runs/spec/sweeps/$$corner/failed.txt build/sweeps/$$corner.failed || exit 1; \
	done; \
	exit $$status

# DATASHEET PLOTS
# The rect run is held at the typical corner's 4.0 Vpp, since a plain run also
# runs the stress row's 4.6 Vpp and leaves two records.
plots: extract
	command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y gnuplot-nox; }
	$(SIM) rect --corner typical --samples 0 --at vdd=4.0 --out build/plots/rect
	$(SIM) startup --corner slow --samples 0 --out build/plots/startup
	$(SIM) recover --corner slow --samples 0 --at loss=40 --at after=50 --out build/plots/recover
	tclsh doc/plots.tcl period startup recover

plots_sweeps:
	command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y gnuplot-nox; }
	tclsh doc/plots.tcl sweeps

# LAYOUT
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/saverect.tcl

# Each finger of an extracted transistor is a device of its own, and each rhigh
# segment a resistor, which made a rect run four times slower. The merged
# netlist joins them, folds each rhigh body onto its ends, and is the one that
# the rows simulate. merge prints the wiring on the nets of WIRING.
EXTRACTION := build/signoff/saverect_extract.extract/cells/saverect
WIRING := $(foreach side,a b,$(foreach net,sense core x ref lead,xcmp_$(side)_$(net))) start start_b xsup_tap xsup_kick
extract: layout
	signoff extract layout/extract.toml
	tclsh layout/merge.tcl build/extracted/saverect.spice $(EXTRACTION) build/extracted/saverect_merged.spice $(WIRING)

# The sign-off runs no antenna rules, so the kit's KLayout antenna deck runs here.
antenna: layout
	tclsh layout/antenna.tcl build/layout/saverect.gds saverect build/antenna/saverect.lyrdb

layout_png: layout
	$(PYTHON_EXE) layout/png.py

signoff:
	signoff run $(CORE)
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

sup:
	for corner in typical slow fast slow_hot fast_hot_low; do $(SIM) sup --corner $$corner --samples 0 || exit 1; done

# Each block's shortest bench at the crossings of the specification's ranges,
# then the whole rectifier on the extracted core, at each crossing's own
# amplitude and at 4.0 Vpp at ss and 85 C, and from rest at tt and 85 C,
# outside CI
CROSSING_CORNERS := slow_hot,fast_cold,fast_hot_low,typical_hot,typical_wcs,typical_bcs
crossings: extract
	for corner in $(subst $(COMMA), ,$(CROSSING_CORNERS)); do \
		for bench in devices cmp_delay sup; do \
			signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 || exit 1; \
		done; \
	done
	signoff sim $(CROSSINGS) rect --corner $(CROSSING_CORNERS) --samples 0 -j 5 --out build/crossings/rect
	signoff sim $(CROSSINGS) rect --corner slow_hot --at vdd=4.0 --samples 0 --out build/crossings/rect_4v0
	signoff sim $(CROSSINGS) startup --corner typical_hot --samples 0 --out build/crossings/startup

clean:
	rm -rf build
