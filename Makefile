# GOSTRIM: resistorless MOS-only trimmable voltage reference on SKY130.
#   make          the typical characterisation: the emulated production test at tt (VREF, the
#                 picked code, TC, step, line, current) and the temperature sweep of every code
#   make test     all the tests: procedure unit tests, freshness of generated files, the
#                 benches that are not rows (tests/bench_check.py), then the whole sign-off run
#                 (signoff run signoff/gostrim.toml), which must not FAIL
#   make gmid     gm/ID tables and ACM parameters of the units (doc/gmid.md)
#   make map      trim/map.json and benches/gen/map.spice from a typical simulation (needs gmid)
#   make spread   Monte Carlo of the zero-TC code: 30 fixed-seed mismatch samples at tt and the
#                 five process corners (doc/design.md records its numbers)
#   make plots    the datasheet's PNG plots from the last typical runs
# Needs: ngspice, python3 with numpy and pytest (and matplotlib for make plots), the signoff
# command, $PDK_ROOT (sky130A).

SHELL := /bin/bash
PY ?= python3
CONFIG := signoff/gostrim.toml

.PHONY: all typical test unit fresh benches signoff map spread plots clean
all: typical

include benches/gmid/gmid.mk

typical:
	signoff sim $(CONFIG) trim --corner tt --samples 0
	signoff sim $(CONFIG) tempsweep --corner tt

unit:
	$(PY) -m pytest -q tests

# generated files must equal what their generators make now (trim/map.json, benches/gen/)
fresh: gmid
	cmp doc/gmid.md build/gmid/gmid.md || { echo "doc/gmid.md is stale: make gmid-doc"; exit 1; }
	$(PY) trim/make_map.py --check

signoff:
	signoff lock
	signoff run $(CONFIG)

# the benches that are not rows (tempsweep, ops, the start-up residual), at every corner
benches:
	$(PY) tests/bench_check.py

test: unit fresh benches signoff

map: gmid
	$(PY) trim/make_map.py
	$(PY) tests/cases/trim/make_cases.py

spread:
	$(PY) benches/spread.py

plots:
	$(PY) doc/plots.py

clean:
	rm -rf build
