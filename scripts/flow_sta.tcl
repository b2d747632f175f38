# ==============================================================================
# flow_sta.tcl   Routed sequencer timing at one corner
# ==============================================================================
#
# Usage: sta -no_splash -exit scripts/flow_sta.tcl
#   with FLOW_STA_LIBERTY, FLOW_STA_NETLIST, FLOW_STA_SPEF and FLOW_STA_SDC set

foreach name {FLOW_STA_LIBERTY FLOW_STA_NETLIST FLOW_STA_SPEF FLOW_STA_SDC} {
    if {![info exists ::env($name)]} {
        error "flow_sta: $name is not set"
    }
}

# Design
read_liberty $::env(FLOW_STA_LIBERTY)
read_verilog $::env(FLOW_STA_NETLIST)
link_design eggmar_seq
read_sdc $::env(FLOW_STA_SDC)
set_propagated_clock [all_clocks]

# Parasitics
# The dummy loads of the clock tree drive no net, so they are the only
# drivers that may stay unannotated.
read_spef $::env(FLOW_STA_SPEF)
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
foreach line [split $annotation \n] {
    if {[regexp {^\s+(\S+)$} $line -> name] && [[get_pins $name] net] ne "NULL"} {
        error "flow_sta: $name drives a net without parasitics"
    }
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Constraints
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if {[string trim $problems] ne ""} {
    puts -nonewline $problems
    error "flow_sta: the constraints leave paths unchecked"
}

# Slack
# Recovery counts with setup and removal with hold.
report_checks -path_delay max -digits 4 -fields {slew capacitance}
report_checks -path_delay min -digits 4 -fields {slew capacitance}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
