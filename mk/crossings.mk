# ==============================================================================
# crossings.mk   Crossing corners and self-test mismatch, outside CI
# ==============================================================================

CROSSINGS_CONFIG  := signoff/crossings/crossings.toml
MISMATCH_CONFIG   := signoff/crossings/selftest_mismatch.toml
CROSSINGS_WORK    := build/crossings-work
CROSSINGS_JOBS    := 4

CROSSINGS_CORNERS := slow_hot fast_hot_low fast_cold slow_cold_bcs fast_hot_wcs
CROSSINGS_BENCHES := startup pseudo held_op stability stability_reset stability_null headroom gain selftest
CROSSINGS_WHOLE   := slow_hot fast_hot_low

CROSSINGS_DESIGN  := $(wildcard spice/*.sp bench/*.sp bench/sensor/*) \
                     scripts/midphase.tcl build/osdi/spinvalve.osdi build/rtl/eggmar_seq.vvp

CROSSINGS_RUNS    := $(foreach corner,$(CROSSINGS_CORNERS),$(foreach bench,$(CROSSINGS_BENCHES),\
                         $(CROSSINGS_WORK)/crossings/$(corner)/$(bench).log)) \
                     $(foreach corner,$(CROSSINGS_WHOLE),$(CROSSINGS_WORK)/crossings/$(corner)/function.log)

MISMATCH_RUN      := $(CROSSINGS_WORK)/selftest_mismatch/selftest.log

# The commit, a hash of the circuit files and the uncommitted changes at the
# start of a run. signoff reads the circuit once, when a run starts.
CROSSINGS_TRACKED := spice bench rtl scripts/midphase.tcl signoff/crossings
CROSSINGS_STAMP    = { echo "$$(git rev-parse --short HEAD) $$(find $(CROSSINGS_TRACKED) -type f | sort | xargs cat | md5sum | cut -c1-12)"; \
                       git status --porcelain --untracked-files=no -- $(CROSSINGS_TRACKED); } > $(1) 2>/dev/null || true

.PHONY: crossings crossings-runs selftest-mismatch

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# The runs are made by a second make so that at most four run at once
# whatever -j the outer make was given.
crossings:
	$(MAKE) --no-print-directory -j$(CROSSINGS_JOBS) crossings-runs
	tclsh scripts/crossings_table.tcl crossings $(CROSSINGS_CONFIG) $(CROSSINGS_WORK)/crossings \
	    doc/crossings.rst $(CROSSINGS_BENCHES) function

crossings-runs: $(CROSSINGS_RUNS)

# One bench at one crossing. signoff sim exits 1 on a missed row or a failed
# run, which is recorded and not an error here. Anything higher is.
$(CROSSINGS_WORK)/crossings/%.log: $(CROSSINGS_DESIGN) $(CROSSINGS_CONFIG) $(wildcard signoff/crossings/*.sp)
	@mkdir -p $(@D)
	@echo "crossings: $(*F) at $(*D)"
	@$(call CROSSINGS_STAMP,$(basename $@).revision)
	@start=$$(date +%s); status=0; \
	signoff sim $(CROSSINGS_CONFIG) $(*F) --corner $(*D) --samples 0 $(if $(filter gain,$(*F)),--at fsig=1000) -j 1 --out $(basename $@) \
	    > $@.part 2>&1 || status=$$?; \
	echo $$(( $$(date +%s) - start )) > $(basename $@).seconds; \
	if [ $$status -gt 1 ]; then cat $@.part; exit $$status; fi; \
	mv $@.part $@

# ------------------------------------------------------------------------------
# Self-test over mismatch
# ------------------------------------------------------------------------------

selftest-mismatch: $(MISMATCH_RUN)
	tclsh scripts/crossings_table.tcl mismatch $(MISMATCH_CONFIG) $(CROSSINGS_WORK)/selftest_mismatch \
	    doc/selftest_mismatch.rst

$(MISMATCH_RUN): $(CROSSINGS_DESIGN) $(MISMATCH_CONFIG)
	@mkdir -p $(@D)
	@echo "selftest-mismatch: 30 samples at tt"
	@$(call CROSSINGS_STAMP,$(@D)/run.revision)
	@start=$$(date +%s); status=0; \
	signoff sim $(MISMATCH_CONFIG) selftest --corner tt --schematic -j $(CROSSINGS_JOBS) --out $(@D)/run > $@.part 2>&1 || status=$$?; \
	echo $$(( $$(date +%s) - start )) > $(@D)/run.seconds; \
	if [ $$status -gt 1 ]; then cat $@.part; exit $$status; fi; \
	mv $@.part $@

# ------------------------------------------------------------------------------
# Noise by device group
# ------------------------------------------------------------------------------

.PHONY: noise-groups

noise-groups:
	signoff sim $(CROSSINGS_CONFIG) noise_devices --schematic --corner tt,slow_cold,fast_hot \
	    -j 3 --out $(CROSSINGS_WORK)/noise_devices

# ------------------------------------------------------------------------------
# Release over 20 ms
# ------------------------------------------------------------------------------

.PHONY: release

release:
	signoff sim $(CROSSINGS_CONFIG) release --corner tt,slow_cold,fast_hot --schematic \
	    -j 3 --out $(CROSSINGS_WORK)/release
