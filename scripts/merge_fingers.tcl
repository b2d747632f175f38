#!/usr/bin/env tclsh
# ==============================================================================
# merge_fingers.tcl   Parallel MOS fingers of an extracted netlist as one
# ==============================================================================
#
# Usage: tclsh scripts/merge_fingers.tcl IN OUT
#   IN   a flat netlist from signoff extract
#   OUT  the same netlist with the fingers of each device as one instance
#
# Magic writes every finger of a device as its own instance, and the extracted
# core then simulates seven times slower than its schematic. Fingers with the
# same model, gate, bulk, length and finger width, and the same two channel
# nets in either order, become one instance with the summed width, ng set to
# their count and the junction areas and perimeters summed on each net. Every
# other line is kept as it is.

namespace eval merge {}

# Parameters of an instance line as a dict, and the words before them
proc merge::split_line {words} {
    set head {}
    set parameters [dict create]
    foreach word $words {
        if {[regexp {^([^=]+)=(.*)$} $word -> name value]} {
            dict set parameters [string tolower $name] $value
        } elseif {[dict size $parameters]} {
            error "merge: a word after the parameters: [join $words]"
        } else {
            lappend head $word
        }
    }
    return [list $head $parameters]
}

# SPICE number with a scale suffix, as a plain number
proc merge::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return $text
    }
    foreach {suffix scale} $scales {
        if {[regexp "^(\[-+0-9.eE\]+)$suffix\$" $text -> number] && [string is double -strict $number]} {
            return [expr {$number * $scale}]
        }
    }
    error "merge: not a number: $text"
}

proc merge::is_mos {model} {
    return [expr {$model in {sg13_lv_nmos sg13_lv_pmos}}]
}

# Lines of the netlist, continuations joined
proc merge::logical_lines {text} {
    return [split [regsub -all {\n\+} $text { }] \n]
}

proc merge::merge_text {text} {
    set out {}
    set groups [dict create]
    set order {}
    set place 0
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [string index [lindex $words 0] 0]]
        if {$first ne "x" || [llength $words] < 6} {
            lappend out [list line $line]
            continue
        }
        lassign [split_line $words] head parameters
        set model [lindex $head end]
        if {![is_mos $model] || [llength $head] != 6} {
            lappend out [list line $line]
            continue
        }
        lassign $head name drain gate source bulk
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "merge: $name has no $key"
            }
        }
        if {[dict exists $parameters ng] && [value [dict get $parameters ng]] != 1} {
            error "merge: $name has ng already"
        }
        set channel [lsort [list $drain $source]]
        set key [list $model $gate $bulk $channel [value [dict get $parameters l]] \
                     [value [dict get $parameters w]]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name drain $drain source $source \
                count 0 area [dict create] perimeter [dict create] extra {}]
            lappend out [list group $key]
        }
        set group [dict get $groups $key]
        dict incr group count
        foreach {terminal area_key perimeter_key} [list $drain ad pd $source as ps] {
            foreach {kind parameter} [list area $area_key perimeter $perimeter_key] {
                set amount 0.0
                if {[dict exists $parameters $parameter]} {
                    set amount [value [dict get $parameters $parameter]]
                }
                set sums [dict get $group $kind]
                dict set sums $terminal [expr {([dict exists $sums $terminal] ? [dict get $sums $terminal] : 0.0) + $amount}]
                dict set group $kind $sums
            }
        }
        set extra {}
        dict for {parameter setting} $parameters {
            if {$parameter ni {w l ad as pd ps ng}} {
                lappend extra "$parameter=$setting"
            }
        }
        if {[dict get $group count] > 1 && $extra ne [dict get $group extra]} {
            error "merge: $name differs from its parallel fingers in [join $extra]"
        }
        dict set group extra $extra
        dict set groups $key $group
    }

    set lines {}
    foreach item $out {
        lassign $item kind content
        if {$kind eq "line"} {
            lappend lines $content
            continue
        }
        lassign $content model gate bulk channel length width
        set group [dict get $groups $content]
        set drain [dict get $group drain]
        set source [dict get $group source]
        set count [dict get $group count]
        set area [dict get $group area]
        set perimeter [dict get $group perimeter]
        if {$drain eq $source} {
            # all four junctions on one net: split them evenly
            set ad [expr {[dict get $area $drain] / 2.0}]
            set as $ad
            set pd [expr {[dict get $perimeter $drain] / 2.0}]
            set ps $pd
        } else {
            set ad [dict get $area $drain]
            set as [dict get $area $source]
            set pd [dict get $perimeter $drain]
            set ps [dict get $perimeter $source]
        }
        lappend lines [format "%s %s %s %s %s %s w=%.6g l=%.6g ng=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g%s" \
            [dict get $group name] $drain $gate $source $bulk $model \
            [expr {$width * $count}] $length $count $ad $as $pd $ps \
            [expr {[llength [dict get $group extra]] ? " [join [dict get $group extra]]" : ""}]]
    }
    return [join $lines \n]
}

proc merge::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: merge_fingers.tcl IN OUT"
    }
    lassign $arguments in out
    if {![file readable $in]} {
        error "merge: cannot read $in"
    }
    set handle [open $in r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.subckt } $text]} {
        error "merge: $in holds no subcircuit"
    }
    set merged [merge_text $text]
    set handle [open $out w]
    puts $handle "* Generated by scripts/merge_fingers.tcl from $in; do not edit."
    puts -nonewline $handle $merged
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {merge::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
