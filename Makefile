# ==============================================================================
# Makefile   Eggmar build, tests and sign-off
# ==============================================================================

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all osdi rtl netlists wells extracted check test signoff function clean

all: osdi rtl netlists layout wells extracted

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------

osdi: build/osdi/spinvalve.osdi

build/osdi/spinvalve.osdi: bench/sensor/spinvalve.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

rtl: build/rtl/eggmar_seq.vvp build/rtl/eggmar_model.vvp

build/rtl/eggmar_seq.vvp: rtl/eggmar_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# The model is compiled again with each corner's parameters by its bench.
build/rtl/eggmar_model.vvp: model/eggmar_model.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# The committed array netlist must equal what its generator writes.
netlists: build/netlists/cap_array.sp build/netlists/ccia_core.sp
	cmp build/netlists/cap_array.sp spice/cap_array.sp

build/netlists/cap_array.sp: scripts/gen_cap_array.tcl
	mkdir -p $(dir $@)
	tclsh $< $@

# The drawn core's schematic with its blocks, for its own configuration
CORE_BLOCKS := spice/ccia_core.sp spice/chop_in.sp spice/cap_array.sp \
               spice/pseudo_res.sp spice/ota.sp spice/cmfb.sp spice/chop_out.sp

build/netlists/ccia_core.sp: $(CORE_BLOCKS)
	mkdir -p $(dir $@)
	cat $^ > $@

# The core's n-well junctions, which its extraction leaves out
wells: build/layout/ccia_core_wells.sp

build/layout/ccia_core_wells.sp: build/layout/ccia_core.gds scripts/wells_spice.tcl spice/ccia_core.sp
	tclsh scripts/wells_spice.tcl build/layout/ccia_core.wells.txt spice/ccia_core.sp $@

# The core's extracted netlist with each device's fingers as one instance,
# which simulates about seven times faster than one instance per finger
extracted: build/extracted/ccia_core_merged.spice

build/extracted/ccia_core_merged.spice: build/layout/ccia_core.gds build/netlists/ccia_core.sp scripts/merge_fingers.tcl
	signoff extract signoff/crossings/extract.toml ccia_core
	tclsh scripts/merge_fingers.tcl build/extracted/ccia_core.spice $@

# ------------------------------------------------------------------------------
# Verification
# ------------------------------------------------------------------------------

check: all
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep .
	tclsh tests/run_tests.tcl

test:
	tclsh tests/run_tests.tcl

signoff: all
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

# Typical-corner function bench, printing its figures
function: all
	signoff sim signoff/eggmar.toml function --corner tt

clean:
	rm -rf build

# Layout and runs outside CI
-include mk/*.mk
