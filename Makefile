#-----------------------------------------------------------------------------------------------
# Makefile   GOSTRIM characterisation, layout and tests
#-----------------------------------------------------------------------------------------------
# Needs ngspice, openvaf, iverilog, OpenROAD-flow-scripts ($FLOW_HOME), python3 (numpy, pytest,
# gdstk; matplotlib for plots), signoff, $PDK_ROOT.
SHELL  := /bin/bash
PY     ?= python3
CONFIG := signoff/gostrim.toml
ARRAY  := signoff/core_array.toml

.PHONY: all typical test unit fresh signoff map spread plots crossings crossings-trim crossings-pd ramps supply-events threshold dc-probe strand clean
all: typical

include benches/gmid/gmid.mk
include layout/layout.mk
include model/model.mk
include tb/logic.mk
include flow/flow.mk
include benches/cosim/cosim.mk

#---- typical characterisation ------------------------------------------------------------------
# emulated production test and the zero-TC crossing at tt
typical: layout model cosim
	signoff sim $(CONFIG) trim --corner tt --samples 0
	signoff sim $(CONFIG) tempsweep --corner tt

#---- tests -------------------------------------------------------------------------------------
# procedure unit tests
unit:
	$(PY) -m pytest -q tests

# generated files equal what their generators make now
fresh: gmid
	cmp doc/gmid.md build/gmid/gmid.md || { echo "doc/gmid.md is stale: make gmid-doc"; exit 1; }
	$(PY) trim/make_map.py --check

# the whole sign-off: each drawn leaf alone first (drc, lvs, its row), then every row of the
# macro on their extracted netlists
LEAFCONF := $(ARRAY) signoff/cil_mirror.toml signoff/out_branch.toml signoff/out_filter.toml \
            signoff/pdown.toml signoff/startup.toml
signoff: layout model cosim
	signoff lock
	st=0; for c in $(LEAFCONF) $(CONFIG); do signoff run $$c || st=1; done; exit $$st

test: unit fresh signoff

#---- generators and records (not in CI) --------------------------------------------------------
map: gmid
	$(PY) trim/make_map.py
	$(PY) tests/cases/trim/make_cases.py

# Monte Carlo of the zero-TC code (doc/design.md)
spread:
	$(PY) benches/spread.py

# each block's shortest bench at the crossings of the ranges (doc/design.md)
XCORNERS := ss_hot ff_cold ff_hot_low ss_cold_high fs_cold sf_hot
crossings: layout cosim
	mkdir -p build/crossings
	for c in $(XCORNERS); do \
	  signoff sim benches/crossings.toml startup --corner $$c --at cext=1f,5p; \
	  signoff sim benches/crossings.toml leak --corner $$c; \
	  signoff sim benches/crossings.toml loop --corner $$c; \
	  signoff sim benches/crossings.toml psrr --corner $$c --at cext=1f,5p; \
	done 2>&1 | tee build/crossings/crossings.log

# the power-down bench's five mode cases at the same crossings (doc/design.md)
crossings-pd: layout
	mkdir -p build/crossings
	for c in $(XCORNERS); do \
	  signoff sim benches/crossings.toml pdown --corner $$c --at case=1,2,3,4,5; \
	  signoff sim benches/crossings.toml pdown --corner $$c --at case=2 --at cext=1f; \
	done 2>&1 | tee build/crossings/crossings_pd.log

# start-up from 10 ms and 100 ms supply ramps at the three corners (doc/design.md)
ramps: layout
	mkdir -p build/ramps
	signoff sim benches/records.toml ramp --at tramp=10m,100m --at cext=1f,5p \
	  2>&1 | tee build/ramps/ramps.log

# supply events outside CI (review R29, doc/design.md): a 1 s ramp and a 5 ms dwell at 0.9 V, each
# with 1 fF and 5 pF, and the 10 ms and 100 ms ramps with 5 pF, at tt, ss_cold and ff_hot; the 10 ms
# ramp in 10 fixed-seed mismatch samples; the zero-state start at the crossings
supply-events: layout cosim
	mkdir -p build/supply
	{ signoff sim benches/records.toml -j 3 supply --at event=6,7 --at cext=1f,5p; \
	  signoff sim benches/records.toml -j 3 supply --at event=4,5 --at cext=5p; \
	  signoff sim benches/records.toml -j 3 supply --corner tt --samples 10 --at event=4 --at cext=1f; \
	  for c in $(XCORNERS); do signoff sim benches/crossings.toml -j 3 zero --corner $$c; done; \
	} 2>&1 | tee build/supply/supply_events.log

# the start-up's threshold in loop current at the three corners, -20, 27 and 80 C (doc/design.md)
threshold: layout
	mkdir -p build/supply
	signoff sim benches/records.toml su_threshold --at temp=-20,27,80 2>&1 | tee build/supply/threshold.log

# the start-up's DC gate (review R37): 45 operating points a corner and supply, op after op as the
# trim bench solves them, at tt, ss_cold and ff_hot, 1.4 and 1.95 V; a miss is a failed op or an
# answer with the loop off or the start-up driving (doc/design.md, start-up)
dc-probe: layout
	mkdir -p build/supply
	signoff sim benches/records.toml -j 6 dc_probe --at vdd=1.4,1.95 2>&1 | tee build/supply/dc_probe.log

# the stranded band of review R35 at the three corners, 1.4 V, -20 C (doc/design.md, section 17)
strand: layout
	mkdir -p build/supply
	signoff sim benches/records.toml -j 4 strand --at vdd=1.4 --at temp=-20 --at ngic=0.32,0.40,0.45,0.48 \
	  2>&1 | tee build/supply/strand.log

# the emulated production test at the same crossings, at their own supply (doc/design.md)
crossings-trim: layout
	mkdir -p build/crossings
	for c in $(XCORNERS); do \
	  signoff sim benches/crossings.toml trim --corner $$c; \
	  signoff sim benches/crossings.toml leak --corner $$c; \
	done 2>&1 | tee build/crossings/crossings_trim.log

# from the last whole run (RUN: another run's spec folder, e.g. a CI clone's)
RUN ?= build/signoff/gostrim/spec
plots:
	$(PY) doc/plots.py $(RUN) build/model/yield.json

clean:
	rm -rf build
