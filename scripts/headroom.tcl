#!/usr/bin/env tclsh
# ==============================================================================
# headroom.tcl   Saturation margins of the OTA on any core netlist
# ==============================================================================
#
# Usage: tclsh scripts/headroom.tcl
#   run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST
#   and SIGNOFF_DIR set
#
# The extracted core is flat and its devices are renumbered, so each OTA
# device is found by its drain, gate and source nets, and every finger of it
# is probed. The schematic core is found by its ota instance.

namespace eval headroom {}

# Signal path devices: name, type, drain, gate, source, as the flat core names
# them (the OTA's own nets carry the prefix of its instance)
set headroom::devices {
    xmtail pmos tail         vbp          vdd
    xm1    pmos {ota d1}     xp           tail
    xm2    pmos {ota d2}     xn           tail
    xmc1   pmos {ota x1}     {ota pcas}   {ota d1}
    xmc2   pmos {ota x2}     {ota pcas}   {ota d2}
    xm8    pmos drive_p      vbp          vdd
    xm9    pmos drive_n      vbp          vdd
    xm3a   nmos {ota y1}     {ota nb}     vss
    xm4a   nmos {ota y2}     {ota nb}     vss
    xmc3   nmos {ota x1}     {ota ncas}   {ota y1}
    xmc4   nmos {ota x2}     {ota ncas}   {ota y2}
    xm6    nmos drive_p      {ota x1}     {ota s2}
    xm7    nmos drive_n      {ota x2}     {ota s2}
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Body lines of one subcircuit, continuation lines joined, lower case
proc headroom::subckt_body {text name} {
    set joined [regsub -all {\n\+} $text { }]
    set body {}
    set inside 0
    foreach line [split $joined \n] {
        set line [string tolower [string trim $line]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            continue
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            return $body
        }
        if {$inside} {
            lappend body $words
        }
    }
    if {$inside} {
        error "headroom: subcircuit $name has no .ends"
    }
    error "headroom: no subcircuit $name in the netlist"
}

# The model name is the last word before the first parameter
proc headroom::model_of {words} {
    set model ""
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        set model $word
    }
    return $model
}

# Instance name of the subcircuit ota in the core, or "" for a flat core
proc headroom::ota_instance {body} {
    set found {}
    foreach words $body {
        if {[model_of $words] eq "ota"} {
            lappend found [lindex $words 0]
        }
    }
    if {[llength $found] > 1} {
        error "headroom: the core holds [llength $found] ota instances"
    }
    return [lindex $found 0]
}

# Probe paths below the core instance for one device: every finger of it
proc headroom::fingers {body ota name type drain gate source} {
    if {$ota ne ""} {
        return [list "$ota.$name"]
    }
    set model "sg13_lv_$type"
    set found {}
    foreach words $body {
        if {[model_of $words] ne $model || [llength $words] < 6} {
            continue
        }
        lassign [lrange $words 1 3] d g s
        if {$g ne $gate} {
            continue
        }
        if {($d eq $drain && $s eq $source) || ($d eq $source && $s eq $drain)} {
            lappend found [lindex $words 0]
        }
    }
    if {![llength $found]} {
        error "headroom: no $model with drain $drain, gate $gate, source $source for $name"
    }
    return $found
}

# Flat net name: {ota d1} becomes xota_d1 with the OTA's instance xota
proc headroom::flat_net {net prefix} {
    if {[llength $net] == 2} {
        return "${prefix}_[lindex $net 1]"
    }
    return $net
}

# Device name, type and finger paths for every signal path device
proc headroom::probe_table {text core {prefix xota}} {
    set body [subckt_body $text $core]
    set ota [ota_instance $body]
    set table {}
    foreach {name type drain gate source} $headroom::devices {
        set nets {}
        foreach net [list $drain $gate $source] {
            lappend nets [flat_net $net $prefix]
        }
        lappend table $name $type [fingers $body $ota $name $type {*}$nets]
    }
    return $table
}

# Finger paths of one device in the table
proc headroom::paths {table name} {
    foreach {device type paths} $table {
        if {$device eq $name} {
            return $paths
        }
    }
    error "headroom: no device $name in the table"
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Control lines that print the least margin of each device over its fingers,
# and the gate current and transconductance of each input device summed over
# its fingers
proc headroom::probe_lines {table top} {
    set lines {}
    foreach {name type paths} $table {
        lappend lines "let least_$name = 1"
        foreach path $paths {
            set device "@n.$top.$path.nsg13_lv_$type"
            lappend lines "let margin = abs($device\[vds\]) - abs($device\[vdss\])"
            lappend lines "if margin < least_$name"
            lappend lines "  let least_$name = margin"
            lappend lines "end"
        }
        lappend lines "echo \"MARGIN $name \$&least_$name\""
        if {$name in {xm1 xm2}} {
            foreach {sum label quantities} {gate GATE {igs igd igb} gm GM gm} {
                lappend lines "let ${sum}_$name = 0"
                foreach path $paths {
                    set device "@n.$top.$path.nsg13_lv_$type"
                    set terms [lmap quantity $quantities {string cat $device \[ $quantity \]}]
                    lappend lines "let ${sum}_$name = ${sum}_$name + [join $terms { + }]"
                }
                lappend lines "echo \"$label $name \$&${sum}_$name\""
            }
        }
    }
    return $lines
}

# The bench deck with the includes that signoff adds to a plain deck and the
# probe lines at its marker
proc headroom::write_deck {template header netlist root table path} {
    set handle [open $template r]
    set lines [split [read $handle] \n]
    close $handle
    set marker [lsearch -exact $lines "* device probes"]
    if {$marker < 0} {
        error "headroom: $template has no '* device probes' line"
    }
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 [expr {$marker - 1}]] {
        lappend out [regsub {^\.include (\S+)$} $line ".include [file join $root \\1]"]
    }
    lappend out {*}[probe_lines $table xdut.xcore]
    lappend out {*}[lrange $lines [expr {$marker + 1}] end]
    set handle [open $path w]
    puts $handle [join $out \n]
    close $handle
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Reads the run log and returns the figure lines to print
proc headroom::figures {log table} {
    set margins [dict create]
    set gates [dict create]
    set transconductances [dict create]
    set shift ""
    foreach line [split $log \n] {
        if {[regexp {^MARGIN (\S+) (\S*)$} $line -> name value]} {
            dict set margins $name $value
        } elseif {[regexp {^GATE (\S+) (\S*)$} $line -> name value]} {
            dict set gates $name $value
        } elseif {[regexp {^GM (\S+) (\S*)$} $line -> name value]} {
            dict set transconductances $name $value
        } elseif {[regexp {^op_shift_mv = (\S*)$} $line -> value]} {
            set shift $value
        }
    }
    if {![string is double -strict $shift]} {
        error "headroom: the run printed no input shift"
    }
    set figures [list "op_shift_mv = $shift"]
    set least ""
    foreach {name type paths} $table {
        if {![dict exists $margins $name]} {
            error "headroom: the run printed no margin for $name"
        }
        set value [dict get $margins $name]
        if {![string is double -strict $value]} {
            error "headroom: the margin of $name is not a number: '$value'"
        }
        set millivolts [expr {$value * 1e3}]
        lappend figures [format "margin_%s_mv = %.4g" $name $millivolts]
        if {$least eq "" || $millivolts < $least} {
            set least $millivolts
        }
    }
    foreach name {xm1 xm2} {
        foreach {values what figure scale} [list $gates "gate current" gate_%s_pa 1e12 \
                $transconductances transconductance gm_%s_us 1e6] {
            if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
                error "headroom: the run printed no $what for $name"
            }
            lappend figures [format "$figure = %.4g" $name [expr {[dict get $values $name] * $scale}]]
        }
    }
    lappend figures [format "least_margin_mv = %.4g" $least]
    return $figures
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

proc headroom::main {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "headroom: $name is not set"
        }
    }
    set root [pwd]
    set handle [open $::env(SIGNOFF_NETLIST) r]
    set text [read $handle]
    close $handle

    set table [probe_table $text ccia_core]
    set deck [file join $::env(SIGNOFF_DIR) headroom_run.sp]
    write_deck [file join $root bench headroom.sp] $::env(SIGNOFF_HEADER) \
        $::env(SIGNOFF_NETLIST) $root $table $deck

    if {[catch {exec ngspice -b $deck 2>@1} log]} {
        set handle [open [file join $::env(SIGNOFF_DIR) headroom_run.log] w]
        puts $handle $log
        close $handle
        error "headroom: ngspice failed, see headroom_run.log"
    }
    set handle [open [file join $::env(SIGNOFF_DIR) headroom_run.log] w]
    puts $handle $log
    close $handle
    if {[regexp -line {^Error} $log]} {
        error "headroom: ngspice reported an error, see headroom_run.log"
    }
    puts [join [figures $log $table] \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch headroom::main message]} {
        puts stderr $message
        exit 1
    }
}
