PYTHON ?= python3
CONFIG := signoff/funtick.toml
JOBS ?= 2

.PHONY: run test unit signoff corners drift_loop startup-corners tables cases clean layout setup box

# whole oscillator at tt, both ranges
run: layout
	signoff sim $(CONFIG) lock --corner tt

# everything CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# the drawn core's configuration runs beside the whole circuit's on two of the
# cores, and its log is printed after, so the last line is its verdict
signoff: layout
	signoff run signoff/funtick_core.toml -j 2 > build/funtick_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); whole=$$?; \
	wait $$core; drawn=$$?; \
	cat build/funtick_core.log; \
	test $$whole -eq 0 && test $$drawn -eq 0

# the rows that CI judges at tt alone, run at the other two corners; their
# figures go into the README with the run named
CORNER_BENCHES := review_duty vco_tune phases_timing
corners: layout
	for corner in slow_cold fast_hot; do \
	  for bench in $(CORNER_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --out build/corners/$$bench.$$corner || exit 1; \
	  done; \
	done

# the closed-loop drift at every point of the drift rows, against the null's; about an hour of
# CPU a run (24 runs), outside CI
drift_loop: layout
	signoff sim $(CONFIG) drift_loop -j $(JOBS) --corner tt,slow_cold,fast_hot --at temp=-40,85 --at vdd=1.08,1.32 --at low_range=0,1

# the start-up rows that CI judges at tt alone, at the other corners; about 37 CPU
# minutes, outside CI, and its figures go into the README with the run named
startup-corners: layout
	signoff sim $(CONFIG) startup_low soc_start --corner slow_cold,fast_hot -j 2

# the step bench at the box points where the loop gain is highest and lowest (ff at 85 C and
# 1.08 V, ss at -40 C and 1.32 V), both ranges, outside CI; its figures go into the README with
# the run named
box: layout
	signoff sim tools/box.toml step --corner ff_hot_low,ss_cold_high -j 4 --out build/box

# generated inputs, committed with their generators
tables:
	$(PYTHON) tools/sweep_gmid.py

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build

# the drawn core: kit device cells made once by KLayout's PCells, then the gdstk drawing
KLAYOUT_KIT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/funtick_core.gds

# the drawing's only package outside the machine's tools
setup:
	$(PYTHON) -m pip install -q gdstk pytest

build/layout/devices.gds: layout/funtick_core.py layout/kit_cells.py
	mkdir -p build/layout
	$(PYTHON) layout/funtick_core.py specs build/layout/devices.txt
	$(KLAYOUT_KIT) klayout -zz -rd specs=build/layout/devices.txt -rd out=$@ -r layout/kit_cells.py

build/funtick_core.gds: build/layout/devices.gds layout/funtick_core.py
	$(PYTHON) layout/funtick_core.py gds $@

doc/layout.png: build/funtick_core.gds layout/plot.py
	$(KLAYOUT_KIT) klayout -zz -rd gds=build/funtick_core.gds -rd png=$@ -r layout/plot.py
