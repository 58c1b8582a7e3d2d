PYTHON ?= python3
CONFIG := signoff/funtick.toml

.PHONY: run test unit signoff tables cases clean

# whole oscillator at tt, both ranges
run:
	signoff sim $(CONFIG) lock --corner tt

# everything CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# generated inputs, committed with their generators
tables:
	$(PYTHON) tools/sweep_gmid.py

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
