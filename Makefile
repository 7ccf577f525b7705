# kavrelaxcco

SHELL := /bin/bash
TCLSH ?= tclsh
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/kavrelaxcco.toml
CONFIGS := $(CONFIG) signoff/core.toml
SIGNOFF ?= signoff

# The core's run needs a few cores for two minutes, so it runs beside the converter's run,
# whose last minutes leave most cores idle
BESIDE := signoff/core.toml
GENERATED := cells/resistor_array.spice cells/tap_selector.spice

.PHONY: all cells layout model picture run test unit signoff pending crossings clean

all: cells

# Regenerate the regular netlists into build/, then compare with the committed ones
cells: build/cells/resistor_array.spice

build/cells/resistor_array.spice: tools/gen_core_arrays.tcl
	mkdir -p build/cells
	$(TCLSH) tools/gen_core_arrays.tcl build/cells

# Compile the Verilog-A model for ngspice
model: build/model/kavrelaxcco.osdi

build/model/kavrelaxcco.osdi: model/kavrelaxcco.va
	mkdir -p build/model
	openvaf $< -o $@

# Draw the core with Magic in batch
layout: build/layout/core.gds

# Magic exits with 0 after a script error, so the log must show the written file
build/layout/core.gds: layout/core.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && PDK_ROOT=$(PDK_ROOT) CORE_GDS=core.gds magic -dnull -noconsole \
	    -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/core.tcl > magic.log 2>&1 || true
	grep '^core:' build/layout/magic.log || true
	grep -q '^core: wrote' build/layout/magic.log || { tail -n 20 build/layout/magic.log; rm -f $@; exit 1; }

# Picture of the core for the documents
picture: build/layout/core.gds
	GDS=build/layout/core.gds PNG=doc/core_layout.png WIDTH=800 klayout -zz -r tools/layout_png.py

# Frequency against current at tt
run:
	mkdir -p build/run
	printf '.lib %s tt\n.param vdd=1.8\n.temp 27\n' "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" > build/run/header.spice
	cd build/run && ngspice -b ../../benches/run.sp 2>&1 | grep -E '^current_ua'

unit:
	$(TCLSH) tests/all.tcl

signoff: cells layout model
	signoff run $(CONFIG)

# The shortest bench of each block at the crossings of signoff/crossings.toml, one at a
# time on one thread, outside CI; the crossings record (Crossings) gives what they printed
CROSSING_BENCHES ?= threshold headroom follower loop trimlaw startup convert
CROSSING_CORNERS ?= ss_cold_nom ff_hot_lowv ss_res_low ff_res_high

crossings: cells layout
	mkdir -p build/crossings
	@status=0; for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	    echo "crossings: $$bench at $$corner"; \
	    signoff sim signoff/crossings.toml $$bench --corner $$corner -j 1 \
	        --out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.log 2>&1 \
	        || { echo "crossings: $$bench at $$corner missed a row or failed to run, see its log"; status=1; }; \
	done; done; exit $$status

# Model sweeps at the three corners, each with the parameters that the model bench draws
# from the block benches at that corner. With make -j 2, two corners of the model bench run at once.
SWEEP_CORNERS := tt ss_cold ff_hot
SWEEP_SOURCES := model/kavrelaxcco.va benches/threshold.sp benches/mirror.sp benches/delay.sp \
	benches/model.tcl $(wildcard benches/lib/*.tcl) $(wildcard cells/*.spice) layout/core.tcl \
	meas/measure.tcl trim/trim.tcl $(CONFIG) signoff/kavrelaxcco.limits.toml

.PHONY: linearity trimsweep

linearity trimsweep: %: tools/model_sweep.tcl tools/%.gp $(SWEEP_CORNERS:%=build/sweeps/params-%/done)
	$(TCLSH) tools/model_sweep.tcl $@

# A missed row leaves a usable card, but a run that printed no figures does not
build/sweeps/params-%/done: build/model/kavrelaxcco.osdi build/layout/core.gds $(SWEEP_SOURCES)
	mkdir -p build/sweeps
	rm -f $@
	@echo "sweeps: model bench at $*"
	@log=build/sweeps/params-$*.log; \
	signoff sim $(CONFIG) model --corner $* -j 1 --out build/sweeps/params-$* > $$log 2>&1; status=$$?; \
	grep -E '^(model|row) ' $$log; \
	if ! grep -qE '^model $*: [A-Za-z_][A-Za-z_0-9]*=[-+.0-9]' $$log; then \
	    tail -n 20 $$log; echo "sweeps: the model bench failed at $* (exit $$status), see $$log"; exit 1; \
	fi; \
	if [ $$status -ne 0 ]; then \
	    echo "sweeps: the model bench missed a row at $* (exit $$status) but printed its figures, so its card is used"; \
	fi; \
	test -s build/sweeps/params-$*/spec/model/$*/model.spice || { echo "sweeps: no model card at $*"; exit 1; }
	touch $@

pending:
	@echo "Pending items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

test: cells layout model
	@passed=0; failed=0; \
	echo "test: unit tests"; \
	if $(TCLSH) tests/all.tcl | tee build/unit.log; then :; fi; \
	line=$$(tail -n 1 build/unit.log); \
	if [[ "$$line" =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$$ ]]; then \
	    passed=$${BASH_REMATCH[1]}; failed=$${BASH_REMATCH[2]}; \
	else echo "test: unit summary missing"; failed=$$((failed + 1)); fi; \
	pids=""; \
	for config in $(BESIDE); do \
	    echo "test: signoff run $$config, beside the converter's run; its log follows that one"; \
	    $(SIGNOFF) run $$config > build/signoff_$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "test: signoff run $(CONFIG)"; \
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff_$$(basename $(CONFIG) .toml).log; \
	for pid in $$pids; do wait $$pid || true; done; \
	for config in $(BESIDE); do cat build/signoff_$$(basename $$config .toml).log; done; \
	for config in $(CONFIGS); do \
	    case "$$(tail -n 1 build/signoff_$$(basename $$config .toml).log)" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) passed=$$((passed + 1));; \
	        *) echo "test: $$config was not signed off or did not finish"; failed=$$((failed + 1));; \
	    esac; \
	done; \
	$(MAKE) --no-print-directory pending; \
	echo "$$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

clean:
	rm -rf build
