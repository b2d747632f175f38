#!/usr/bin/env tclsh
# ==============================================================================
# run_tests.tcl   Runs the project's own tests
# ==============================================================================

set passed 0
set failed 0
set missed 0

# Listed misses
# Cases that fail today and stay in; they are printed and do not fail the run.
set known_misses {}

proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

proc expect {condition} {
    if {![uplevel 1 [list expr $condition]]} {
        error "expected $condition"
    }
}

# Text of a file in tests/cases
proc case_text {name} {
    set handle [open [file join [file dirname [info script]] cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc test {name body} {
    global passed failed missed known_misses
    set outcome [catch {uplevel 1 $body} message]
    set listed [expr {$name in $known_misses}]
    if {$outcome == 0} {
        incr passed
        puts "pass  $name"
    } elseif {$listed} {
        incr missed
        puts "miss  $name (listed): $message"
    } else {
        incr failed
        puts "FAIL  $name: $message"
    }
}

set here [file dirname [file normalize [info script]]]
foreach file [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        incr failed
        puts "FAIL  [file tail $file] did not run: $message"
    }
}

if {$missed} {
    puts "$missed listed misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
