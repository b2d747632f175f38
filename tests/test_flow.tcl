# ==============================================================================
# test_flow.tcl   Tests of the flow's violation and slack readers
# ==============================================================================

source [file join [file dirname [info script]] .. scripts flow.tcl]

# Violations
test "flow counts every entry of the violation report" {
    expect {[flow::drc_count [case_text flow_drc.rpt]] == 7}
}

test "flow counts a clean route as no violations" {
    expect {[flow::route_violations [case_text flow_drc_clean.rpt] [case_text flow_route_clean.json]] == 0}
}

test "flow takes the router's last metrics and not an iteration's" {
    expect {[flow::metric [case_text flow_route.json] detailedroute__route__drc_errors] == 7}
    expect {[flow::route_violations [case_text flow_drc.rpt] [case_text flow_route.json]] == 7}
}

test "flow fails where the report and the metrics disagree" {
    expect {[catch {flow::route_violations [case_text flow_drc.rpt] [case_text flow_route_clean.json]} message]}
    expect {[string match "*7 violations*0 in the metrics*" $message]}
}

test "flow fails on a garbled violation report" {
    expect {[catch {flow::drc_count [case_text flow_drc_garbled.rpt]} message]}
    expect {[string match "*unreadable*" $message]}
}

test "flow fails on metrics without the violation count" {
    expect {[catch {flow::metric [case_text flow_sta_slow.log] detailedroute__route__drc_errors} message]}
    expect {[string match "*no metric*" $message]}
}

# Slack
test "flow reads both slacks of the slow corner" {
    set slacks [flow::worst_slacks [case_text flow_sta_slow.log]]
    near [dict get $slacks setup] 39999.0977 0.00005
    near [dict get $slacks hold] 0.4392 0.00005
}

test "flow reads both slacks of the fast corner" {
    set slacks [flow::worst_slacks [case_text flow_sta_fast.log]]
    near [dict get $slacks setup] 39999.6172 0.00005
    near [dict get $slacks hold] 0.1847 0.00005
}

test "flow keeps the sign of a violated slack" {
    set slacks [flow::worst_slacks [case_text flow_sta_violated.log]]
    near [dict get $slacks setup] -0.3619 0.00005
    near [dict get $slacks hold] -0.3285 0.00005
}

test "flow fails on a timing log without the hold slack" {
    expect {[catch {flow::worst_slacks [case_text flow_sta_garbled.log]} message]}
    expect {[string match "*0 worst hold*" $message]}
}

test "flow fails on an unconstrained design" {
    expect {[catch {flow::worst_slacks [case_text flow_sta_unconstrained.log]} message]}
    expect {[string match "*INF*" $message]}
}

# Worst corner
proc flow_worst {slow fast} {
    return [flow::worst_corner [dict create \
        slow [flow::worst_slacks [case_text $slow]] \
        fast [flow::worst_slacks [case_text $fast]]]]
}

test "flow takes the slow corner where it is worse" {
    set worst [flow_worst flow_sta_violated.log flow_sta_fast.log]
    near [dict get $worst setup] -0.3619 0.00005
    near [dict get $worst hold] -0.3285 0.00005
}

test "flow takes the fast corner where it is worse" {
    set worst [flow_worst flow_sta_fast.log flow_sta_violated.log]
    near [dict get $worst setup] -0.3619 0.00005
    near [dict get $worst hold] -0.3285 0.00005
}

test "flow takes setup and hold from different corners" {
    set slow [flow::worst_slacks [case_text flow_sta_slow.log]]
    set fast [flow::worst_slacks [case_text flow_sta_fast.log]]
    foreach corners [list [dict create slow $slow fast $fast] [dict create fast $fast slow $slow]] {
        set worst [flow::worst_corner $corners]
        near [dict get $worst setup] 39999.0977 0.00005
        near [dict get $worst hold] 0.1847 0.00005
    }
}

test "flow fails without a timed corner" {
    expect {[catch {flow::worst_corner {}}]}
}

# Figures and files
test "flow prints the three figures" {
    set worst [dict create setup 39999.0977 hold -0.0312]
    set lines [flow::figures 2 $worst]
    expect {[lindex $lines 0] eq "route_violations = 2"}
    expect {[lindex $lines 1] eq "setup_slack_ns = 39999.0977"}
    expect {[lindex $lines 2] eq "hold_slack_ns = -0.0312"}
}

test "flow reads the paths the flow gives" {
    set paths [flow::make_variables [case_text flow_variables.txt] {RESULTS_DIR SLOW_LIB_FILES}]
    expect {[dict get $paths RESULTS_DIR] eq "build/flow/orfs/results/ihp-sg13g2/eggmar_seq/base"}
    expect {[string match "*/sg13g2_stdcell_slow_1p08V_125C.lib" [dict get $paths SLOW_LIB_FILES]]}
}

test "flow fails on a path the flow does not give" {
    expect {[catch {flow::make_variables [case_text flow_variables.txt] {TYP_LIB_FILES}} message]}
    expect {[string match "*TYP_LIB_FILES*" $message]}
}

test "flow fails on a missing report" {
    set path [file join [file dirname [info script]] cases flow_none.rpt]
    expect {[catch {flow::read_text $path} message]}
    expect {[string match "*flow_none.rpt is missing" $message]}
}
