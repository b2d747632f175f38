#!/usr/bin/env tclsh
# ==============================================================================
# crossings_table.tcl   Crossing and mismatch results as datasheet tables
# ==============================================================================

namespace eval crossings {}

# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

proc crossings::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Reads the [[corner]] and [[spec]] tables of one configuration file and of
# the files it includes. Only strings and numbers are taken, which is all
# that these files hold.
proc crossings::read_config {path} {
    set tables {}
    set current {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {![dict size $current] && [regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend tables {*}[read_config $included]
            continue
        }
        if {[regexp {^\[(\w+)\]\s*$} $line]} {
            if {[dict size $current]} {
                lappend tables $current
            }
            set current {}
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]} $line -> kind]} {
            if {[dict size $current]} {
                lappend tables $current
            }
            set current [dict create kind $kind]
            continue
        }
        if {![dict size $current]} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^(\w+)\s*=\s*(-?[0-9.eE+-]+)\s*(#.*)?$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set current $key [string trim $value]
        }
    }
    if {[dict size $current]} {
        lappend tables $current
    }
    return $tables
}

proc crossings::tables_of {tables kind} {
    set found {}
    foreach table $tables {
        if {[dict get $table kind] eq $kind} {
            lappend found $table
        }
    }
    return $found
}

# spec/values.csv as a list of {row where value unit}
proc crossings::read_values {path} {
    set found {}
    if {![file readable $path]} {
        return $found
    }
    foreach line [lrange [split [string trim [slurp $path]] \n] 1 end] {
        lappend found [lrange [split $line ,] 0 3]
    }
    return $found
}

# spec/table.md as a dict from its first column to {limit status}
proc crossings::read_status {path} {
    set found {}
    if {![file readable $path]} {
        return $found
    }
    foreach line [lrange [split [string trim [slurp $path]] \n] 2 end] {
        set cells {}
        foreach cell [split [string map {\\| \x01} [string trim $line |]] |] {
            lappend cells [string map {\x01 |} [string trim $cell]]
        }
        dict set found [lindex $cells 0] [list [lindex $cells 1] [lindex $cells 7]]
    }
    return $found
}

# The summary line that signoff sim prints for a bench at a corner, as
# {figures fault}. figures is a list of name and printed value.
proc crossings::read_summary {path bench corner} {
    foreach line [split [slurp $path] \n] {
        set label [regsub -all {[][{}()*+?.\\^$|]} "$bench $corner" {\\&}]
        if {![regexp "^${label}(?: \\S+=\\S+)*: (.*)$" $line -> rest]} {
            continue
        }
        set figures {}
        foreach part [split [string map {", " \x01} $rest] \x01] {
            if {![regexp {^(\w+)=(\S+)$} $part -> name value]} {
                return [list {} $rest]
            }
            lappend figures $name $value
        }
        return [list $figures ""]
    }
    return [list {} "signoff printed no summary for this run"]
}

proc crossings::seconds {path} {
    if {![file readable $path]} {
        return ""
    }
    return [string trim [slurp $path]]
}

# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

proc crossings::number {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    return [format %.5g $value]
}

proc crossings::limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set low [expr {[dict exists $row min] ? [dict get $row min] : ""}]
    set high [expr {[dict exists $row max] ? [dict get $row max] : ""}]
    if {$low ne "" && $high ne ""} {
        return "$low to $high$unit"
    }
    if {$low ne ""} {
        return "at least $low$unit"
    }
    return "at most $high$unit"
}

proc crossings::status_word {status} {
    return [string trim [string map {" on the schematic" "" " after extraction" ""} $status]]
}

proc crossings::corner_text {corner} {
    set passives [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    return [list [dict get $corner process] "[dict get $corner vdd] V" "[dict get $corner temp] C" $passives]
}

# An RST simple table. header is a list, rows a list of lists.
proc crossings::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            if {[string length $cell] > [lindex $widths $index]} {
                lset widths $index [string length $cell]
            }
            incr index
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule "  "]

    set lines [list $rule [crossings::table_line $widths $header] $rule]
    foreach row $rows {
        lappend lines [crossings::table_line $widths $row]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc crossings::table_line {widths cells} {
    set parts {}
    set index 0
    foreach width $widths {
        set cell [lindex $cells $index]
        lappend parts [format "%-*s" $width $cell]
        incr index
    }
    return [string trimright [join $parts "  "]]
}

# One paragraph, filled to 79 columns and followed by a blank line
proc crossings::paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 79} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return "[join $lines \n]\n\n"
}

proc crossings::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]"
}

# The commits and changed files that the runs started from, and the number
# of different circuit states among them, from the .revision file that the
# make fragment writes beside each run
proc crossings::revision {paths} {
    set commits {}
    set changed {}
    set states {}
    foreach path $paths {
        if {![file readable $path]} {
            continue
        }
        set lines [split [string trim [slurp $path]] \n]
        lassign [lindex $lines 0] commit state
        if {$commit ne "" && $commit ni $commits} {
            lappend commits $commit
        }
        if {$state ne "" && $state ni $states} {
            lappend states $state
        }
        foreach line [lrange $lines 1 end] {
            if {[lindex $line end] ni $changed} {
                lappend changed [lindex $line end]
            }
        }
    }
    if {![llength $commits]} {
        return [list "an unrecorded revision" 0]
    }
    set text "commit [join $commits { and }]"
    if {[llength $changed]} {
        append text " with uncommitted changes to [join [lsort $changed] {, }]"
    }
    return [list $text [llength $states]]
}

proc crossings::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# Each probe solves the operating point of the benches listed with it. In
# normal operation the OTA outputs sit near vocm, about half a volt below vdd.
set crossings::probes {held_op {headroom stability stability_null}}
set crossings::latch_mv 100

# The benches that ran on the latched solution at a corner, with the probe's
# output level
proc crossings::latched {work corner} {
    set found {}
    foreach {probe benches} $crossings::probes {
        set log [file join $work $corner $probe.log]
        if {![file exists $log]} {
            continue
        }
        set figures [lindex [crossings::read_summary $log $probe $corner] 0]
        if {[dict exists $figures output_below_vdd_mv]} {
            set gap [dict get $figures output_below_vdd_mv]
            if {[string is double -strict $gap] && $gap < $crossings::latch_mv} {
                foreach bench $benches {
                    dict set found $bench $gap
                }
            }
        }
    }
    return $found
}

# One result per figure that a bench printed at a corner, followed by any row
# whose figure was not printed. Each is {bench figure value unit limit status}.
proc crossings::bench_results {config work corner bench} {
    set folder [file join $work $corner]
    set log [file join $folder $bench.log]
    lassign [crossings::read_summary $log $bench $corner] figures fault
    set values [crossings::read_values [file join $folder $bench spec values.csv]]
    set status [crossings::read_status [file join $folder $bench spec table.md]]

    set rows {}
    foreach row [crossings::tables_of $config spec] {
        if {[string match "$bench.*" [dict get $row figure]]} {
            dict set rows [lindex [split [dict get $row figure] .] 1] $row
        }
    }

    set results {}
    set shown {}
    foreach {name printed} $figures {
        if {![dict exists $rows $name]} {
            lappend results [list $bench $name [crossings::number $printed] "" "" "" ""]
            continue
        }
        lappend results [crossings::row_result $bench $name [dict get $rows $name] $values $status]
        lappend shown $name
    }
    dict for {name row} $rows {
        if {$name ni $shown} {
            lappend results [crossings::row_result $bench $name $row $values $status]
        }
    }
    return [list $results $fault]
}

proc crossings::row_result {bench name row values status} {
    set numbers {}
    foreach entry $values {
        if {[lindex $entry 0] eq [dict get $row name]} {
            lappend numbers [crossings::number [lindex $entry 2]]
        }
    }
    set key [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
    set word "not run"
    if {[dict exists $status $key]} {
        set word [crossings::status_word [lindex [dict get $status $key] 1]]
    }
    set value [expr {[llength $numbers] ? [join $numbers ", "] : "no value"}]
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    return [list $bench $name $value $unit [crossings::limit_text $row] $word [dict get $row name]]
}

proc crossings::report {config_path work output benches} {
    set config [crossings::read_config $config_path]
    # the included sign-off corners have no runs here
    set corners {}
    foreach corner [crossings::tables_of $config corner] {
        if {[file isdirectory [file join $work [dict get $corner name]]]} {
            lappend corners $corner
        }
    }
    set rows [crossings::tables_of $config spec]
    lassign [crossings::revision [glob -nocomplain [file join $work * *.revision]]] revision states
    set run "``make crossings`` (``signoff sim`` on $config_path, started from $revision)"

    # results by corner
    set summary {}
    set sections {}
    set times {}
    set section 2
    foreach corner $corners {
        set name [dict get $corner name]
        lassign [crossings::corner_text $corner] process supply temperature passives
        set latched [crossings::latched $work $name]
        set lines {}
        set faults {}
        set ran 0
        foreach bench $benches {
            if {![file exists [file join $work $name $bench.log]]} {
                continue
            }
            incr ran
            lassign [crossings::bench_results $config $work $name $bench] results fault
            foreach result $results {
                lassign $result - figure value unit limit status row
                if {$status ne "" && [dict exists $latched $bench]} {
                    set status "$status, latched"
                    lset result 5 $status
                }
                if {$row ne ""} {
                    dict set summary $row/$name [list $value $status]
                }
                lappend lines [lrange $result 0 5]
            }
            if {$fault ne ""} {
                lappend faults "$bench: $fault"
            }
            dict set times $bench $name [crossings::seconds [file join $work $name $bench.seconds]]
        }
        if {!$ran} {
            continue
        }
        incr section
        set text [crossings::heading "$section. Crossing $name" =]
        append text \n\n[crossings::paragraph "$name is $process at $supply and $temperature with the passives (res, cap, hbt) at $passives. The table lists every figure that the benches printed there in ``make crossings``, on the extracted signal core, with the limit and status of each row."]
        append text [crossings::table {Bench Figure Value Unit Limit Status} $lines]\n
        if {[dict size $latched]} {
            set gap [crossings::number [lindex [dict values $latched] 0]]
            append text \n[crossings::paragraph "The held_op probe puts the OTA outputs $gap mV below vdd, so [join [dict keys $latched] {, }] ran on the latched operating point. Their figures describe that state and not the amplifier."]
        }
        if {[llength $faults]} {
            append text \n[crossings::paragraph "The runs below gave no figures. Each is given with what signoff reported."]
            foreach fault $faults {
                append text "* $fault\n"
            }
        }
        lappend sections $text
    }

    # overview of the rows
    set overview {}
    set header {Row Limit}
    foreach corner $corners {
        lappend header [dict get $corner name]
    }
    set misses {}
    foreach row $rows {
        set line [list [dict get $row name] [crossings::limit_text $row]]
        foreach corner $corners {
            set key [dict get $row name]/[dict get $corner name]
            if {![dict exists $summary $key]} {
                lappend line "-"
                continue
            }
            lassign [dict get $summary $key] value status
            if {$status eq "met"} {
                lappend line $value
                continue
            }
            if {$value eq "no value"} {
                lappend line "($status)"
            } else {
                lappend line "$value ($status)"
            }
            lappend misses "[dict get $row name] at [dict get $corner name]"
        }
        lappend overview $line
    }

    set title "Eggmar crossing corners"
    set text ".. Generated by scripts/crossings_table.tcl from ``make crossings``. Edit the\n"
    append text "   configuration or the script and run the target again, not this file.\n\n"
    append text "[string repeat = [string length $title]]\n$title\n[string repeat = [string length $title]]\n\n"
    append text [crossings::heading "1. Scope" =]\n\n
    append text [crossings::paragraph "The specification allows a supply of 1.08 V to 1.32 V at any temperature from 0 C to 85 C, while the sign-off corners pair slow transistors with low supply and cold, and fast ones with high supply and hot. Each block's shortest bench is therefore run once at the crossings below, and the whole circuit is run at the two hot ones, where gain and self-test are at risk. Every figure in this document comes from $run, with the signal core extracted from its layout and the other blocks as schematics. The limits are those of the sign-off configuration and its specification. This document is generated by scripts/crossings_table.tcl."]
    if {$states > 1} {
        append text [crossings::paragraph "The circuit files changed between runs, so the runs started from $states different states of them and the crossings may not compare like with like. The record should be made again on a tree that nobody edits meanwhile."]
    }
    append text [crossings::paragraph "The crossings are listed below."]
    set list {}
    foreach corner $corners {
        lappend list [list [dict get $corner name] {*}[crossings::corner_text $corner]]
    }
    append text [crossings::table {Crossing Process Supply Temperature Passives} $list]\n\n
    append text [crossings::paragraph "Each block is judged by the benches below."]
    append text [crossings::table {Block Bench} {
        {bias startup}
        {pseudo_res pseudo}
        {"ota, cmfb" "stability, stability_reset, headroom"}
        {nulamp "stability, stability_reset, headroom, stability_null"}
        {"chop_in, cap_array, chop_out" "gain at 1 kHz"}
        {"st_drv, clkgen" selftest}
        {"whole circuit" "function, at slow_hot and fast_hot_low"}
    }]\n\n
    append text [crossings::paragraph "Some rows of the specification are left out. Supply power and the typical whole-circuit gain are specified at tt alone (the function bench still prints power_uw), noise and offset have no bench in this set, and THD, the model gain, the sequencer bench, the reset test and the flow rows have no bench built yet."]
    append text [crossings::paragraph "The .op-based benches can settle on a second operating point of the closed loop, with the OTA outputs at vdd and the inputs high. The probe held_op solves the operating point that headroom, stability and stability_null share and prints the OTA output and input levels below vdd. Where the outputs lie within $crossings::latch_mv mV of vdd, the rows of those benches are marked latched."]

    append text [crossings::heading "2. Summary" =]\n\n
    append text [crossings::paragraph "The table gives each row's value at every crossing, from the extracted signal core in ``make crossings``. A value is met unless its status is given. The startup bench prints its figures for the 1 us ramp and then for the 1 ms ramp, and both are given."]
    append text [crossings::table $header $overview]\n\n
    if {[llength $misses]} {
        append text [crossings::paragraph "The rows below are missed, have no value or ran on the latched operating point."]
        foreach miss $misses {
            append text "* $miss\n"
        }
        append text \n
    } else {
        append text [crossings::paragraph "Every row is met at every crossing where it was run."]
    }

    append text [join $sections \n]
    incr section
    append text \n[crossings::heading "$section. Run times" =]\n\n
    append text [crossings::paragraph "Each run used one ngspice process with one thread, at most four at once. The table gives the wall time of each run of ``make crossings`` in seconds."]
    set header {Bench}
    foreach corner $corners {
        lappend header [dict get $corner name]
    }
    set lines {}
    dict for {bench row} $times {
        set line [list $bench]
        foreach corner $corners {
            set name [dict get $corner name]
            lappend line [expr {[dict exists $row $name] ? [dict get $row $name] : "-"}]
        }
        lappend lines $line
    }
    append text [crossings::table $header $lines]\n
    crossings::write $output $text
}

# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

proc crossings::mismatch {config_path work output} {
    set config [crossings::read_config $config_path]
    set corner [lindex [crossings::tables_of $config corner] 0]
    # the self-test row over samples, not the included offset rows
    foreach row [crossings::tables_of $config spec] {
        if {[dict exists $row samples] && [string match "selftest.*" [dict get $row figure]]} {
            break
        }
    }
    set low [expr {[dict exists $row min] ? [dict get $row min] : "-Inf"}]
    set high [expr {[dict exists $row max] ? [dict get $row max] : "Inf"}]
    set unit [dict get $row unit]
    set run "``make selftest-mismatch`` (``signoff sim`` on $config_path, started from [lindex [crossings::revision [list [file join $work run.revision]]] 0])"

    # samples
    # values.csv is empty when any sample failed, so each sample's figure is
    # read from its own run folder, as its post script printed it.
    lassign [split [dict get $row figure] .] bench quantity
    set samples {}
    foreach folder [glob -nocomplain -type d [file join $work run spec $bench *sample_*]] {
        regexp {sample_(\d+)$} $folder -> sample
        set value ""
        foreach name {post.log run.log} {
            set log [file join $folder $name]
            if {$value eq "" && [file readable $log]} {
                regexp -line "^\\s*$quantity\\s*=\\s*(\\S+)" [slurp $log] -> value
            }
        }
        lappend samples [list $sample $value]
    }
    set samples [lsort -integer -index 0 $samples]
    set count [llength $samples]
    set status [crossings::read_status [file join $work run spec table.md]]
    set key [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
    set verdict [expr {[dict exists $status $key] ? [crossings::status_word [lindex [dict get $status $key] 1]] : "not run"}]
    lassign [crossings::read_summary [file join $work $bench.log] $bench "[dict get $corner name] mismatch"] - fault

    # Each sample is marked against the row's limits here, because signoff
    # states only the row's status over all samples.
    set lines {}
    set misses {}
    set failed {}
    set numbers {}
    set worst {}
    foreach pair $samples {
        lassign $pair sample value
        if {![string is double -strict $value]} {
            lappend failed $sample
            lappend lines [list $sample "no value" "" "failed run"]
            continue
        }
        set margin [expr {min($value - $low, $high - $value)}]
        set word [expr {$margin >= 0 ? "met" : "missed"}]
        if {$margin < 0} {
            lappend misses $sample
        }
        if {$worst eq "" || $margin < [lindex $worst 2]} {
            set worst [list $sample $value $margin]
        }
        lappend numbers $value
        lappend lines [list $sample [crossings::number $value] [format %.3f $margin] $word]
    }
    set facts {}
    set measured [llength $numbers]
    if {$measured >= 2} {
        set mean [expr {[tcl::mathop::+ {*}$numbers] / double($measured)}]
        set squares 0.0
        foreach value $numbers {
            set squares [expr {$squares + ($value - $mean) ** 2}]
        }
        set sigma [expr {sqrt($squares / ($measured - 1))}]
        lappend facts [list Samples $count ""]
        lappend facts [list "Samples with a value" $measured ""]
        lappend facts [list Mean [format %.3f $mean] $unit]
        lappend facts [list Sigma [format %.3f $sigma] $unit]
        lappend facts [list "Mean - 3 sigma" [format %.3f [expr {$mean - 3 * $sigma}]] $unit]
        lappend facts [list "Mean + 3 sigma" [format %.3f [expr {$mean + 3 * $sigma}]] $unit]
        lappend facts [list "Worst sample with a value" "[lindex $worst 0], [crossings::number [lindex $worst 1]]" $unit]
        lappend facts [list "Samples missed" [llength $misses] ""]
        lappend facts [list "Samples failed" [llength $failed] ""]
        lappend facts [list "Row status from signoff" $verdict ""]
    }

    set text ".. Generated by scripts/crossings_table.tcl from ``make selftest-mismatch``.\n"
    append text "   Edit the configuration or the script and run the target again, not this file.\n\n"
    set title "Eggmar self-test over mismatch"
    append text "[string repeat = [string length $title]]\n$title\n[string repeat = [string length $title]]\n\n"
    append text [crossings::heading "1. Scope" =]\n\n
    append text [crossings::paragraph "The self-test injects the charge of a 1 mV input through one unit capacitor per side, so the output step depends on the match of that unit to the feedback capacitors and on the switches around it. The selftest bench, with eggmar_seq in the run, is simulated for $count mismatch samples with fixed seeds (sample N uses seed N) at [dict get $corner name] ([join [lrange [crossings::corner_text $corner] 0 2] {, }]). Every figure in this document comes from $run, on the schematic, since mismatch acts on the devices and not on the wiring that extraction adds. The limit is that of the self-test row of the specification, [crossings::limit_text $row]. This document is generated by scripts/crossings_table.tcl."]

    append text [crossings::heading "2. Summary" =]\n\n
    append text [crossings::paragraph "The statistics of the self-test output over the samples with a value are given below. Sigma is the sample standard deviation."]
    append text [crossings::table {Quantity Value Unit} $facts]\n\n
    if {[llength $misses]} {
        if {[llength $misses] == 1} {
            append text [crossings::paragraph "Sample [lindex $misses 0] misses the limit and is listed as missed below."]
        } else {
            append text [crossings::paragraph "The samples [join $misses {, }] miss the limit and are listed as missed below."]
        }
    }
    if {[llength $failed]} {
        if {[llength $failed] == 1} {
            append text [crossings::paragraph "Sample [lindex $failed 0] gave no value and counts as a miss. signoff reported it as follows."]
        } else {
            append text [crossings::paragraph "The samples [join $failed {, }] gave no value and count as misses. signoff reported the first of them as follows."]
        }
        append text "* $fault\n\n"
    }
    if {![llength $misses] && ![llength $failed]} {
        append text [crossings::paragraph "Every sample meets the limit."]
    }

    append text [crossings::heading "3. Samples" =]\n\n
    append text [crossings::paragraph "The table lists the self-test output of every sample in $unit, and its margin to the nearer limit (negative where the sample misses)."]
    append text [crossings::table [list Sample "selftest_mv" "Margin ($unit)" Status] $lines]\n
    crossings::write $output $text
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

lassign $argv mode config work output
switch -- $mode {
    crossings {
        crossings::report $config $work $output [lrange $argv 4 end]
    }
    mismatch {
        crossings::mismatch $config $work $output
    }
    default {
        puts stderr "usage: crossings_table.tcl crossings|mismatch CONFIG WORK OUTPUT ?BENCH ...?"
        exit 1
    }
}
