#!/usr/bin/env tclsh
# ==============================================================================
# midphase.tcl   Converter-style readout of the chopped CCIA output
# ==============================================================================
#
# Usage: tclsh midphase.tcl MODE FILE ?-option value ...? ?-read OPTIONS?
#   MODE gain   prints gain_db and gain_mean_db (needs -fsig, -ain, -from)
#   MODE level  prints NAME = mean of the window averages times -scale, less
#               the mean over -base_from to -base_to where those are given
#
# -read names a file of further "-option value" pairs, written by the deck
# that made the waveform, so that its timing is stated once.
#
# The converter averages each chopper half-period over a window centred on
# mid-phase, from -open to -close after the edge, so the settling after the
# edge and the pseudo-resistor droop are read as the converter reads them.

namespace eval midphase {}

# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

# Reads ngspice wrdata output written with wr_singlescale and wr_vecnames.
proc midphase::read_wave {path signal} {
    if {![file readable $path]} {
        error "midphase: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "midphase: $path holds no waveform"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set column [lsearch -exact $names $signal]
    if {$column < 1} {
        error "midphase: $path has no column $signal (columns: $names)"
    }

    set times {}
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "midphase: $path line $number has [llength $fields] fields, expected [llength $names]"
        }
        set time [lindex $fields 0]
        set value [lindex $fields $column]
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "midphase: $path line $number is not numeric: $line"
        }
        if {[llength $times] && $time < [lindex $times end]} {
            error "midphase: $path line $number goes back in time"
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

# Running trapezoidal integral at every time point.
proc midphase::cumulative {times values} {
    set result [list 0.0]
    set total 0.0
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set previous [expr {$index - 1}]
        set total [expr {$total + 0.5 * ([lindex $values $previous] + [lindex $values $index]) \
            * ([lindex $times $index] - [lindex $times $previous])}]
        lappend result $total
    }
    return $result
}

# Integral from the first point to time, interpolating inside the segment.
proc midphase::area_to {times values running time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times $high]} {
        error "midphase: time $time lies outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    set value [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v0}]
    return [expr {[lindex $running $low] + 0.5 * ($v0 + $value) * ($time - $t0)}]
}

proc midphase::integral {times values running start stop} {
    return [expr {[area_to $times $values $running $stop] - [area_to $times $values $running $start]}]
}

# Window average of every half-period that starts in [from, to).
proc midphase::samples {times values from to half open close} {
    if {$open < 0 || $close > $half || $open >= $close} {
        error "midphase: window $open to $close does not fit a half-period of $half"
    }
    set last [lindex $times end]
    set running [cumulative $times $values]
    set result {}
    set count [expr {int(round(($to - $from) / $half))}]
    for {set index 0} {$index < $count} {incr index} {
        set edge [expr {$from + $index * $half}]
        set start [expr {$edge + $open}]
        set stop [expr {$edge + $close}]
        if {$stop > $last} {
            error "midphase: waveform ends at $last, before the window at $stop"
        }
        set mean [expr {[integral $times $values $running $start $stop] / ($stop - $start)}]
        lappend result [list [expr {0.5 * ($start + $stop)}] $mean]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# In-phase and quadrature amplitude at fsig, against sin(2 pi fsig (t - from)).
proc midphase::tone {points fsig from} {
    set pi [expr {acos(-1)}]
    set inphase 0.0
    set quadrature 0.0
    foreach point $points {
        lassign $point time value
        set phase [expr {2 * $pi * $fsig * ($time - $from)}]
        set inphase [expr {$inphase + $value * sin($phase)}]
        set quadrature [expr {$quadrature + $value * cos($phase)}]
    }
    set count [llength $points]
    return [list [expr {2 * $inphase / $count}] [expr {2 * $quadrature / $count}]]
}

proc midphase::gain {times values options} {
    foreach key {fsig ain from} {
        if {![dict exists $options $key]} {
            error "midphase: gain needs -$key"
        }
    }
    set fsig [dict get $options fsig]
    set ain  [dict get $options ain]
    set from [dict get $options from]
    set half [dict get $options half]
    set period [expr {1.0 / $fsig}]
    set halves [expr {$period / $half}]
    if {abs($halves - round($halves)) > 1e-6} {
        error "midphase: one signal period of $period s is not a whole number of half-periods"
    }
    set to [expr {$from + $period}]

    set points [samples $times $values $from $to $half [dict get $options open] [dict get $options close]]
    lassign [tone $points $fsig $from] inphase quadrature
    set amplitude [expr {hypot($inphase, $quadrature)}]

    # An output smaller than the input is read as absent, and its gain is
    # printed, so that a dead amplifier fails its row on a figure. A larger
    # output with no in-phase part is inverted, a wiring or sign fault.
    if {$inphase <= 0 && $amplitude >= $ain} {
        error "midphase: output is inverted (in-phase amplitude $inphase)"
    }
    if {$amplitude == 0} {
        error "midphase: the output holds no tone at all"
    }

    set pi [expr {acos(-1)}]
    set sines {}
    set cosines {}
    foreach time $times value $values {
        set phase [expr {2 * $pi * $fsig * ($time - $from)}]
        lappend sines [expr {$value * sin($phase)}]
        lappend cosines [expr {$value * cos($phase)}]
    }
    set mean_in [expr {2 * [integral $times $sines [cumulative $times $sines] $from $to] / $period}]
    set mean_qu [expr {2 * [integral $times $cosines [cumulative $times $cosines] $from $to] / $period}]
    set mean_amplitude [expr {hypot($mean_in, $mean_qu)}]

    return [list \
        gain_db      [expr {20 * log10($amplitude / $ain)}] \
        gain_mean_db [expr {20 * log10($mean_amplitude / $ain)}]]
}

proc midphase::window_mean {times values options from to} {
    set points [samples $times $values $from $to \
        [dict get $options half] [dict get $options open] [dict get $options close]]
    if {[llength $points] == 0 || [llength $points] % 2} {
        error "midphase: level needs whole chopper periods"
    }
    set total 0.0
    foreach point $points {
        set total [expr {$total + [lindex $point 1]}]
    }
    return [expr {$total / [llength $points]}]
}

proc midphase::level {times values options} {
    foreach key {from to name} {
        if {![dict exists $options $key]} {
            error "midphase: level needs -$key"
        }
    }
    set mean [window_mean $times $values $options [dict get $options from] [dict get $options to]]
    if {[dict exists $options base_from] != [dict exists $options base_to]} {
        error "midphase: -base_from and -base_to go together"
    }
    if {[dict exists $options base_from]} {
        set base [window_mean $times $values $options \
            [dict get $options base_from] [dict get $options base_to]]
        set mean [expr {$mean - $base}]
    }
    return [list [dict get $options name] [expr {$mean * [dict get $options scale]}]]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc midphase::read_options {path} {
    if {![file readable $path]} {
        error "midphase: cannot read $path"
    }
    set handle [open $path r]
    set words [regexp -all -inline {\S+} [read $handle]]
    close $handle
    if {[llength $words] == 0 || [llength $words] % 2} {
        error "midphase: $path does not hold -option value pairs"
    }
    foreach {key value} $words {
        if {![string match -* $key]} {
            error "midphase: $path has '$key' where an option belongs"
        }
    }
    return $words
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# The converter's timing and the readout's defaults
proc midphase::defaults {} {
    return [dict create signal v(out) half 25e-6 open 3e-6 close 22e-6 scale 1]
}

proc midphase::main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] % 2} {
        error "usage: midphase.tcl gain|level FILE ?-option value ...?"
    }
    lassign $arguments mode path
    set options [defaults]
    set pairs [lrange $arguments 2 end]
    set index [lsearch -exact $pairs -read]
    if {$index >= 0} {
        if {$index % 2 || $index + 1 >= [llength $pairs]} {
            error "midphase: -read needs a file"
        }
        set path_read [lindex $pairs [expr {$index + 1}]]
        set pairs [lreplace $pairs $index [expr {$index + 1}]]
        lappend pairs {*}[read_options $path_read]
    }
    set given {}
    foreach {key value} $pairs {
        set key [string trimleft $key -]
        if {$key in $given} {
            error "midphase: -$key is given twice"
        }
        lappend given $key
        if {![dict exists $options $key] && $key ni {fsig ain from to name base_from base_to}} {
            error "midphase: unknown option -$key"
        }
        if {$key ni {signal name} && ![string is double -strict $value]} {
            error "midphase: -$key needs a number, got '$value'"
        }
        dict set options $key $value
    }
    lassign [read_wave $path [dict get $options signal]] times values

    switch -- $mode {
        gain    { set figures [gain $times $values $options] }
        level   { set figures [level $times $values $options] }
        default { error "midphase: unknown mode $mode" }
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {midphase::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
