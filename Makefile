PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= tt_1v20_25c
NDIV ?= 10

.PHONY: all deps logic layout merged loop test unit signoff corners plots clean datasheet step-check

all: logic

# python packages the benches, model and tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# d_cosim image of the loop's logic
logic: build/logic/loop_logic.vvp

build/logic/loop_logic.vvp: rtl/ascilo_tracker.sv rtl/ascilo_crossing.sv rtl/ascilo_fraction.sv bench/loop_logic.sv bench/build_logic.sh
	sh bench/build_logic.sh $@

# drawn ring core, and its schematic for LVS: the blocks without their estimated wire loads,
# which the drawing replaces
layout: build/ring_core.gds build/ring_core_schematic.sp

build/ring_core.gds: layout/ring_core.py layout/merge_fingers.py spice/ring_core.sp spice/ring.sp spice/coarse_dac.sp spice/fine_bank.sp
	$(PYTHON_EXE) layout/ring_core.py $@

build/ring_core_schematic.sp: spice/ring_core.sp spice/ring.sp spice/coarse_dac.sp spice/fine_bank.sp
	mkdir -p build
	sed '/^cw_/d' $^ > $@

# the netlist the drawn core's benches simulate: Magic's extraction with its parallel fingers
# merged; extraction stops on a layout that does not match its schematic
merged: build/ring_core_merged.spice

# The configuration's extracted key names the merged netlist, which does not exist yet when
# Magic's is written, so the extraction runs with that key empty. Its logs go to a folder
# of their own, since signoff empties its log folder first.
build/extracted/ring_core.spice: build/ring_core.gds build/ring_core_schematic.sp signoff/ring_core.toml
	signoff extract -D merged= --out build/signoff/ring_core_extract signoff/ring_core.toml ring_core

build/ring_core_merged.spice: build/extracted/ring_core.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

# main job: the closed loop at one corner with its figures
loop: deps logic
	signoff sim signoff/ascilo.toml loop --corner $(CORNER) --at ndiv=$(NDIV)

# the loop bench at tt_1v20_25c and N = 10 as the sign-off run takes it, beside a run with every
# part at 200 steps a ring cycle and no acquisition, the two at once; outside CI
CHECK_OUT := build/step_check
CHECK_RUN := signoff sim signoff/ascilo.toml loop --corner tt_1v20_25c --at ndiv=10
step-check: deps logic
	rm -rf $(CHECK_OUT) && mkdir -p $(CHECK_OUT)
	env -u ASCILO_STEP_CHECK $(CHECK_RUN) --out $(CHECK_OUT)/signoff > $(CHECK_OUT)/signoff.txt 2>&1 & \
	ASCILO_STEP_CHECK=200 $(CHECK_RUN) --out $(CHECK_OUT)/steps_200 > $(CHECK_OUT)/steps_200.txt 2>&1 & \
	wait
	$(PYTHON) bench/loop.py compare-steps $(CHECK_OUT)/signoff/spec/loop/*/command.log \
	  $(CHECK_OUT)/steps_200/spec/loop/*/command.log

# the loop bench at tt_1v20_25c and N = 8 read over 40 cycles in lock, as at N = 10, where the
# sign-off run reads 20; outside CI, recorded in doc/notes/loop_window_n8.md
.PHONY: window-n8
window-n8: deps logic
	rm -rf build/window_n8
	-ASCILO_READ_CYCLES=40 signoff sim signoff/ascilo.toml loop --corner tt_1v20_25c --at ndiv=8 \
	  --out build/window_n8 > build/window_n8.txt 2>&1
	$(PYTHON) bench/loop.py window build/window_n8/spec/loop/*/command.log

# the sense calibrated at -40 C and read at 125 C, at tt_1v20_25c and N = 10, in the injection
# bench, which no row uses; outside CI, recorded in doc/notes/sense_calibration_steady.md
.PHONY: temperature-offset
temperature-offset: deps logic
	signoff sim signoff/ascilo.toml injection --corner tt_1v20_25c --at ndiv=10

# the README's test command, each part timed in build/run_times.csv
TIMED := $(PYTHON) doc/run_times.py --time
test:
	rm -f build/run_times.csv
	$(TIMED) build -- $(MAKE) deps logic layout merged
	$(TIMED) "unit tests" -- $(MAKE) unit
	$(MAKE) signoff TIMING=1

unit:
	$(PYTHON) -m pytest -q tests

# with TIMING set, each configuration is timed on its own, so that CI prints the drawn core's
# core-minutes apart from the IP's
signoff: merged
	@start=$$(date +%s); status=0; \
	for config in ascilo ring_core; do \
	  $(if $(TIMING),$(TIMED) "sign-off run $$config" --) signoff run signoff/$$config.toml || status=$$?; \
	done; \
	echo "sign-off runs took $$(( $$(date +%s) - start )) s"; exit $$status

# longer sweeps, recorded in doc/
corners: logic
	for corner in tt_1v20_25c ss_1v14_125c ff_1v26_m40c; do \
	  signoff sim signoff/ascilo.toml tuning --corner $$corner || exit 1; \
	done

# largest step of the IP's supply that keeps lock at tt_1v20_25c and N = 10, two simulations
# at once, recorded in doc/notes/supply_step.md
.PHONY: supply-step
supply-step: deps logic
	signoff sim signoff/ascilo.toml supply_step --corner tt_1v20_25c --at ndiv=10

# plots of doc/plots from the sign-off run folders of the last clean-clone CI run, RUN being the
# root of that clone; the titles name its commit
plots:
	@test -n "$(RUN)" || { echo "make plots RUN=DIR: DIR is the root of the clone that .ci/run ran in"; exit 1; }
	commit=$$(git -C "$(RUN)" rev-parse --short HEAD) && runs="$(RUN)/build/signoff/ascilo/spec" && \
	$(PYTHON) bench/plot_tuning.py $$runs/tuning doc/plots/tuning.png \
	  --title "coarse bands at fine 0 and 127, tuning bench, CI $$commit" && \
	$(PYTHON) bench/plot_loop.py $$runs/loop/tt_1v20_25c/acquisition.csv doc/plots/lock_transient.png \
	  --title "closed loop at tt_1v20_25c, N = 10, loop bench, CI $$commit" && \
	$(PYTHON) bench/plot_injection.py $$runs/loop/tt_1v20_25c/injection_map.csv \
	  doc/plots/injection_map.png --title "injection map at tt_1v20_25c, N = 10, CI $$commit" && \
	$(PYTHON) bench/plot_injection.py $$runs/loop/ff_1v26_m40c_ndiv_8/injection_map.csv \
	  doc/plots/injection_map_ff_n8.png --title "injection map at ff_1v26_m40c, N = 8, CI $$commit" && \
	cp $$runs/model/tt_1v20_25c/phase_noise.png doc/plots/phase_noise.png

clean:
	rm -rf build

# datasheet tables from the sign-off run folders of the last clean-clone CI run, RUN being the
# root of that clone
datasheet:
	@test -n "$(RUN)" || { echo "make datasheet RUN=DIR: DIR is the root of the clone that .ci/run ran in"; exit 1; }
	$(PYTHON) doc/datasheet_tables.py --run "$(RUN)"

# each block's shortest bench once at the crossings of the ranges, recorded in doc/crossings.rst
.PHONY: crossings
crossings: deps
	$(PYTHON) bench/crossings.py
