PYTHON ?= python3
CONFIG := signoff/funtick.toml

.PHONY: run test unit signoff long startup-corners tables cases clean layout

# whole oscillator at tt, both ranges
run:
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

# the whole-circuit runs that CI cuts at 12 s (drift and step), run whole; about ten
# single-core hours, outside CI; its figures go into the README with the run named
long: layout
	sed 's/^minutes = .*/minutes = 90/' $(CONFIG) > build/long.toml
	signoff run build/long.toml

# the start-up rows that CI judges at tt alone, at the other corners; about 37 CPU
# minutes, outside CI, and its figures go into the README with the run named
startup-corners: layout
	signoff sim $(CONFIG) startup_low soc_start --corner slow_cold,fast_hot -j 2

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

build/layout/devices.gds: layout/funtick_core.py layout/kit_cells.py
	mkdir -p build/layout
	$(PYTHON) layout/funtick_core.py specs build/layout/devices.txt
	$(KLAYOUT_KIT) klayout -zz -rd specs=build/layout/devices.txt -rd out=$@ -r layout/kit_cells.py

build/funtick_core.gds: build/layout/devices.gds layout/funtick_core.py
	$(PYTHON) layout/funtick_core.py gds $@

doc/layout.png: build/funtick_core.gds layout/plot.py
	$(KLAYOUT_KIT) klayout -zz -rd gds=build/funtick_core.gds -rd png=$@ -r layout/plot.py
