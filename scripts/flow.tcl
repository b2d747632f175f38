#!/usr/bin/env tclsh
# ==============================================================================
# flow.tcl   Sequencer through the stock OpenROAD flow
# ==============================================================================
#
# Usage: tclsh scripts/flow.tcl
#   run by signoff as a command bench with SIGNOFF_DIR set, or through
#   make flow

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config [file join $root flow eggmar_seq config.mk]
    variable tools {make python3 yosys openroad sta klayout timeout}

    # Time-outs in seconds, which together stay inside the bench's 20 minutes
    variable flow_seconds 720
    variable tool_seconds 120
}

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

proc flow::require {path} {
    if {![file isfile $path]} {
        error "flow: $path is missing"
    }
    return $path
}

proc flow::read_text {path} {
    set handle [open [require $path] r]
    set text [read $handle]
    close $handle
    return $text
}

# Entries of the detailed router's violation report, each a header line with
# indented details. A clean route leaves the report empty.
proc flow::drc_count {text} {
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {!$count || ![string is space [string index $line 0]]} {
            error "flow: unreadable line in the violation report: $line"
        }
    }
    return $count
}

# The last value of a key wins, as a rerun of the router appends its metrics.
proc flow::metric {text key} {
    set values [regexp -all -inline -line "\"$key\":\\s*(\[^,\\s\]+)" $text]
    if {$values eq ""} {
        error "flow: no metric $key"
    }
    set value [lindex $values end]
    if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        error "flow: metric $key is $value"
    }
    return $value
}

# The report and the metrics must agree, to avoid counting a stale report.
proc flow::route_violations {report metrics} {
    set count [drc_count $report]
    set metric [metric $metrics detailedroute__route__drc_errors]
    if {$count != $metric} {
        error "flow: $count violations in the report, $metric in the metrics"
    }
    return $count
}

proc flow::worst_slacks {text} {
    set slacks {}
    foreach {kind side} {max setup min hold} {
        set matches [regexp -all -inline -line "^worst slack $kind (\\S+)\$" $text]
        if {[llength $matches] != 2} {
            error "flow: [expr {[llength $matches] / 2}] worst $side slacks in the timing log"
        }
        set value [lindex $matches 1]
        if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
            error "flow: worst $side slack is $value"
        }
        dict set slacks $side $value
    }
    return $slacks
}

# Worst of each slack over a dictionary of corners
proc flow::worst_corner {corners} {
    if {![dict size $corners]} {
        error "flow: no corner was timed"
    }
    set worst {}
    dict for {corner slacks} $corners {
        dict for {side value} $slacks {
            if {![dict exists $worst $side] || $value < [dict get $worst $side]} {
                dict set worst $side $value
            }
        }
    }
    return $worst
}

proc flow::figures {violations worst} {
    return [list \
        "route_violations = $violations" \
        [format "setup_slack_ns = %.4f" [dict get $worst setup]] \
        [format "hold_slack_ns = %.4f" [dict get $worst hold]]]
}

# Lines "NAME: value" of the flow's print- targets
proc flow::make_variables {text names} {
    set found {}
    foreach name $names {
        if {![regexp -line "^$name: (.*)\$" $text -> value] || [string trim $value] eq ""} {
            error "flow: the flow gives no $name"
        }
        dict set found $name [string trim $value]
    }
    return $found
}

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

proc flow::check_tools {} {
    variable tools
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            error "flow: $tool is not on PATH"
        }
    }
    if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "flow: FLOW_HOME does not hold the OpenROAD flow"
    }
}

proc flow::last_lines {path count} {
    if {[catch {read_text $path} text]} {
        return ""
    }
    return [join [lrange [split [string trimright $text] \n] end-[expr {$count - 1}] end] \n]
}

# One tool run under a time-out, with its output in log
proc flow::run {log seconds args} {
    set tool [lindex $args 0]
    set status [catch {exec timeout --kill-after=30 $seconds {*}$args >& $log} message options]
    if {$status == 0} {
        return
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDKILLED"} {
        error "flow: $tool was killed by [lindex $code 2], see $log"
    }
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "flow: $tool did not run: $message"
    }
    set exit [lindex $code 2]
    if {$exit == 124 || $exit == 137} {
        error "flow: $tool timed out after $seconds s, see $log"
    }
    error "flow: $tool failed with exit $exit, see $log\n[last_lines $log 20]"
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

proc flow::main {} {
    variable root
    variable config
    variable flow_seconds
    variable tool_seconds

    check_tools
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "flow: SIGNOFF_DIR is not set"
    }
    set work [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $work
    cd $work

    # Python is kept from writing its caches into FLOW_HOME, and the images
    # of the final report get a Qt runtime folder of their own.
    set ::env(PYTHONDONTWRITEBYTECODE) 1
    set runtime [file join $work runtime]
    file mkdir $runtime
    file attributes $runtime -permissions 0700
    set ::env(XDG_RUNTIME_DIR) $runtime

    set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=$config WORK_HOME=[file join $work orfs] FLOW_HOME=$::env(FLOW_HOME)]

    # Flow
    run [file join $work flow.log] $flow_seconds {*}$make finish

    set names {RESULTS_DIR REPORTS_DIR LOG_DIR SDC_FILE SLOW_LIB_FILES FAST_LIB_FILES}
    set log [file join $work variables.log]
    run $log $tool_seconds {*}$make -s {*}[lmap name $names {string cat print- $name}]
    set paths [make_variables [read_text $log] $names]
    set results [dict get $paths RESULTS_DIR]

    # Violations
    set violations [route_violations \
        [read_text [file join [dict get $paths REPORTS_DIR] 5_route_drc.rpt]] \
        [read_text [file join [dict get $paths LOG_DIR] 5_2_route.json]]]

    # Timing, one corner a session
    set ::env(FLOW_STA_NETLIST) [require [file join $results 6_final.v]]
    set ::env(FLOW_STA_SPEF)    [require [file join $results 6_final.spef]]
    set ::env(FLOW_STA_SDC)     [require [dict get $paths SDC_FILE]]
    set corners {}
    foreach corner {slow fast} {
        set liberty [dict get $paths [string toupper $corner]_LIB_FILES]
        if {[llength $liberty] != 1} {
            error "flow: the $corner corner has [llength $liberty] Liberty files"
        }
        set ::env(FLOW_STA_LIBERTY) [require $liberty]
        set log [file join $work sta_$corner.log]
        run $log $tool_seconds sta -no_splash -exit [file join $root scripts flow_sta.tcl]
        dict set corners $corner [worst_slacks [read_text $log]]
    }

    puts [join [figures $violations [worst_corner $corners]] \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch flow::main message]} {
        puts stderr $message
        exit 1
    }
}
