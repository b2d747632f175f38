#!/usr/bin/env tclsh
# ==============================================================================
# noise_groups.tcl   Input noise of the schematic split by device group
# ==============================================================================
#
# Usage: tclsh scripts/noise_groups.tcl SUMMARY DENSITY
#   SUMMARY  ngspice's integrated noise plot, written as ASCII raw
#   DENSITY  a file holding the input noise density at 20 kHz in nV/rtHz
#
# ngspice integrates each device's input-referred noise over the band and
# keeps the root of it, so each group's share of the total power scales the
# density at 20 kHz. The groups' contributions then add in quadrature to the
# density. Device names are the schematic's, so run on the schematic.

namespace eval noise {}

# Group of a device path, or "" for the rest
set noise::groups {
    pair    {*.xota.xm1 *.xota.xm2}
    sinks   {*.xota.xmnp *.xota.xmnn}
    loads   {*.xota.xm3a *.xota.xm4a}
    cmc     {*.xota.xm3b *.xota.xm4b}
    pseudo  {*.xresp.* *.xresn.*}
    chopper {*.xchin.*}
}

# Values of the plot by variable name
proc noise::read_summary {path} {
    if {![file readable $path]} {
        error "noise: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set start [lsearch -exact $lines "Variables:"]
    set stop [lsearch -exact $lines "Values:"]
    if {$start < 0 || $stop < $start} {
        error "noise: $path is not an ASCII raw file"
    }
    set names {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$stop - 1}]] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2} {
            error "noise: $path has a garbled variable line: $line"
        }
        lappend names [lindex $fields 1]
    }
    set values [regexp -all -inline {\S+} [join [lrange $lines [expr {$stop + 1}] end]]]
    # the first value is the point index
    set values [lrange $values 1 end]
    if {[llength $values] != [llength $names]} {
        error "noise: $path has [llength $values] values for [llength $names] variables"
    }
    set table [dict create]
    foreach name $names value $values {
        if {![string is double -strict $value]} {
            error "noise: $path has a value that is not a number for $name"
        }
        dict set table $name $value
    }
    return $table
}

# Root of the integrated input noise of each MOS device, by its path
proc noise::devices {table} {
    set devices [dict create]
    dict for {name value} $table {
        if {[regexp {^v\(inoise_total_n\.(.*)\.nsg13_lv_[np]mos\)$} $name -> path]} {
            dict set devices $path $value
        }
    }
    return $devices
}

proc noise::group_of {path} {
    foreach {group patterns} $noise::groups {
        foreach pattern $patterns {
            if {[string match $pattern $path]} {
                return $group
            }
        }
    }
    return ""
}

# Contribution of every group, and of the rest, at the given density
proc noise::contributions {table density} {
    if {![dict exists $table v(inoise_total)]} {
        error "noise: the summary has no inoise_total"
    }
    set total [dict get $table v(inoise_total)]
    if {$total <= 0} {
        error "noise: the summary's total is not positive"
    }
    set power [dict create]
    foreach {group patterns} $noise::groups {
        dict set power $group 0.0
    }
    set counted 0.0
    dict for {path value} [devices $table] {
        set group [group_of $path]
        if {$group eq ""} {
            continue
        }
        dict set power $group [expr {[dict get $power $group] + $value * $value}]
        set counted [expr {$counted + $value * $value}]
    }
    if {$counted > $total * $total * 1.000001} {
        error "noise: the groups hold more power than the total"
    }
    set result {}
    dict for {group value} $power {
        lappend result $group [expr {$density * sqrt($value) / $total}]
    }
    lappend result other [expr {$density * sqrt(max(0.0, $total * $total - $counted)) / $total}]
    return $result
}

proc noise::read_density {path} {
    if {![file readable $path]} {
        error "noise: cannot read $path"
    }
    set handle [open $path r]
    set text [string trim [read $handle]]
    close $handle
    if {![regexp {^noise_held_nv = (\S+)$} $text -> value] || ![string is double -strict $value]} {
        error "noise: $path holds no density: $text"
    }
    return $value
}

proc noise::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: noise_groups.tcl SUMMARY DENSITY"
    }
    lassign $arguments summary density_file
    set density [read_density $density_file]
    foreach {group value} [contributions [read_summary $summary] $density] {
        puts [format "%s_nv = %.4g" $group $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {noise::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
