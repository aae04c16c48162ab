# ----------------------------------------------------------------------------------------------
# gmid.mk   gm/ID runs of the two units
# ----------------------------------------------------------------------------------------------
# gm/ID tables and ACM parameters of the NMOS and PMOS units.
# Run from the project root:  make -f benches/gmid/gmid.mk gmid
# (or include this file from the top Makefile and run `make gmid`).
# One ngspice run per corner in its own folder under build/gmid/, at most two
# at once; the extractor then writes the CSV tables there and build/gmid/gmid.md.
# Needs PDK_ROOT (sky130A) in the environment, ngspice and python3 with numpy.

GMID_DIR     := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
GMID_BUILD   := build/gmid
GMID_CORNERS := tt ss ff sf fs
GMID_DECK    := $(GMID_DIR)/gmid.sp
GMID_EXTRACT := $(GMID_DIR)/gmid_extract.py
GMID_DOC     := $(GMID_BUILD)/gmid.md
GMID_DONE    := $(foreach c,$(GMID_CORNERS),$(GMID_BUILD)/$(c)/done)
GMID_LIB     := sky130A/libs.tech/combined/sky130.lib.spice
# Lowest ID (A) of the gm/ID peak search; see doc/gmid.md, Method.
GMID_PEAK_FLOOR ?= 1e-9

.PHONY: gmid gmid-runs gmid-clean gmid-doc

# The runs are redone on every call; doc/gmid.md is the committed copy of
# $(GMID_DOC), compared by the top Makefile's fresh target (gmid-doc renews it).
gmid:
	rm -f $(GMID_DONE)
	$(MAKE) --no-print-directory -j2 -f $(GMID_DIR)/gmid.mk gmid-runs
	python3 $(GMID_EXTRACT) --build $(GMID_BUILD) --corners "$(GMID_CORNERS)" --doc $(GMID_DOC) --peak-floor $(GMID_PEAK_FLOOR)

gmid-runs: $(GMID_DONE)

gmid-doc: gmid
	cp $(GMID_DOC) doc/gmid.md

# The deck is written for tt; each run folder gets a copy with the .lib
# section renamed to its corner. A run counts only if ngspice exits 0, the
# log shows the end marker, and every temperature's output file exists.
$(GMID_DONE): $(GMID_BUILD)/%/done: $(GMID_DECK) $(GMID_DIR)/gmid.mk
	@test -n "$(PDK_ROOT)" || { echo "gmid: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(PDK_ROOT)/$(GMID_LIB)" || { echo "gmid: $$PDK_ROOT/$(GMID_LIB) not found" >&2; exit 1; }
	rm -rf $(@D)
	mkdir -p $(@D)
	sed 's|^\(\.lib .*/sky130\.lib\.spice\) tt$$|\1 $*|' $< > $(@D)/gmid.sp
	@grep -q '^\.lib .*/sky130\.lib\.spice $*$$' $(@D)/gmid.sp || { echo "gmid: corner $* not set in the deck" >&2; exit 1; }
	cd $(@D) && OMP_NUM_THREADS=1 ngspice -b gmid.sp > ngspice.log 2>&1 || { echo "gmid: ngspice failed at $*, see $(@D)/ngspice.log" >&2; exit 1; }
	@grep -q '^gmid run complete' $(@D)/ngspice.log || { echo "gmid: run $* did not complete, see $(@D)/ngspice.log" >&2; exit 1; }
	@for t in -20 27 80; do test -s $(@D)/dc_$$t || { echo "gmid: $(@D)/dc_$$t missing" >&2; exit 1; }; done
	touch $@

gmid-clean:
	rm -rf $(GMID_BUILD)
