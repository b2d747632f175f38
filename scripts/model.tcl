#!/usr/bin/env tclsh
# ==============================================================================
# model.tcl   Model parameters from the transistors, and the model's figures
# ==============================================================================

source [file join [file dirname [info script]] midphase.tcl]

namespace eval model {
    variable signal_hz   1000.0
    variable thd_hz      400.0
    variable thd_from_us 1000.0
    variable thd_periods 40
    variable harmonics   10
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Tcl reads nan and inf as doubles, which no figure here may be.
proc model::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {![catch {expr {abs($value) < 1e300}} small] && $small}]
}

proc model::read_text {path} {
    if {![file readable $path]} {
        error "model: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Deck text with every project .include inlined and project paths made
# absolute, so that it runs from any folder. Paths are relative to root.
proc model::flatten {path root {depth 0}} {
    if {$depth > 8} {
        error "model: includes nest deeper than 8 at $path"
    }
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            set target [expr {[file pathtype $name] eq "absolute" ? $name : [file join $root $name]}]
            lappend lines "* from $name"
            lappend lines {*}[split [flatten $target $root [expr {$depth + 1}]] \n]
        } elseif {[regexp -nocase {^\s*pre_osdi\s+(\S+)\s*$} $line -> name] \
                && [file pathtype $name] ne "absolute"} {
            lappend lines "pre_osdi [file join $root $name]"
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# A bench deck run on the sign-off netlist: its title, the header and netlist
# that signoff gives, extra lines, then the flattened body. A deck that loads
# no OSDI of its own gets the project's at the top of its control section.
proc model::write_deck {template header netlist root extra path} {
    set lines [split [flatten $template $root] \n]
    set body [lrange $lines 1 end]
    if {![regexp -nocase -line {^\s*pre_osdi\s} [join $body \n]]} {
        set control [lsearch -regexp $body {^\s*\.control\s*$}]
        if {$control < 0} {
            error "model: $template has no control section"
        }
        set body [linsert $body [expr {$control + 1}] \
            "pre_osdi [file join $root build osdi spinvalve.osdi]"]
    }
    set out [list [lindex $lines 0] ".include $header" ".include $netlist" {*}$extra {*}$body]
    set handle [open $path w]
    puts $handle [join $out \n]
    close $handle
}

# Runs ngspice in the work folder and returns its log
proc model::run_ngspice {deck folder name} {
    set log_path [file join $folder $name.log]
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $deck 2>@1} log]
    set handle [open $log_path w]
    puts $handle $log
    close $handle
    if {$status} {
        error "model: ngspice failed on $deck, see $log_path"
    }
    if {[set line [fatal_error $log]] ne ""} {
        error "model: ngspice reported '$line' on $deck, see $log_path"
    }
    return $log
}

# The first ngspice error that voids a run, or "". Between the lines
# "sweep begin" and "sweep end" an attempt that failed is solved again, so
# there only the deck's own message that every attempt failed counts, and a
# sweep that begins must end.
proc model::fatal_error {log} {
    set inside 0
    foreach line [split $log \n] {
        if {$line eq "sweep begin"} {
            set inside 1
        } elseif {$line eq "sweep end"} {
            set inside 0
        } elseif {[string match "Error*" $line]} {
            if {!$inside || [string match "Error: the loop does not hold*" $line]} {
                return $line
            }
        }
    }
    if {$inside} {
        return "the sweep did not end"
    }
    return ""
}

# ------------------------------------------------------------------------------
# Held loop
# ------------------------------------------------------------------------------

# Scalar figures of the held deck's log
proc model::held_figures {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(ota_offset_v|closed_gain|closed_phase|corner_hz|pole_hz|beta|noise_density) = (\S*)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {ota_offset_v closed_gain closed_phase corner_hz pole_hz beta noise_density} {
        if {![dict exists $figures $name]} {
            error "model: the held run printed no $name"
        }
        if {![finite [dict get $figures $name]]} {
            error "model: $name is not a number: '[dict get $figures $name]'"
        }
    }
    return $figures
}

# Static transfer points {level output error} of the held deck's log, one
# for every level that the deck lists
proc model::read_transfer {log} {
    if {![regexp -line {^sweep levels (.+)$} $log -> levels]} {
        error "model: the held run printed no sweep levels"
    }
    set transfer {}
    foreach level $levels {
        set pattern "^transfer [string map {. \\.} $level] (\\S*) (\\S*)\$"
        set found [regexp -all -inline -line $pattern $log]
        if {[llength $found] != 3} {
            error "model: the held run printed [expr {[llength $found] / 3}] transfer lines for level $level"
        }
        lassign $found line output error
        if {![finite $level] || ![finite $output] || ![finite $error]} {
            error "model: transfer line is not numeric: $line"
        }
        lappend transfer [list $level $output $error]
    }
    if {[llength $transfer] < 5} {
        error "model: the held run swept [llength $transfer] levels, at least 5 are needed"
    }
    return $transfer
}

# Least-squares cubic through {x y} points, as {c0 c1 c2 c3}. x is scaled to
# its largest magnitude so that the normal equations stay well conditioned.
proc model::fit_cubic {points} {
    if {[llength $points] < 4} {
        error "model: a cubic needs at least 4 points, got [llength $points]"
    }
    set scale 0.0
    foreach point $points {
        set scale [expr {max($scale, abs([lindex $point 0]))}]
    }
    if {$scale == 0.0} {
        error "model: the transfer points do not spread in x"
    }
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 5} {incr column} {
            set matrix($row,$column) 0.0
        }
    }
    foreach point $points {
        lassign $point x y
        set u [expr {$x / $scale}]
        for {set row 0} {$row < 4} {incr row} {
            for {set column 0} {$column < 4} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + $u ** ($row + $column)}]
            }
            set matrix($row,4) [expr {$matrix($row,4) + $y * $u ** $row}]
        }
    }

    # Gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < 4} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < 4} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} {
                set best $row
            }
        }
        if {abs($matrix($best,$pivot)) < 1e-12 * [llength $points]} {
            error "model: the transfer points do not fix a cubic"
        }
        for {set column 0} {$column < 5} {incr column} {
            set swap $matrix($pivot,$column)
            set matrix($pivot,$column) $matrix($best,$column)
            set matrix($best,$column) $swap
        }
        for {set row 0} {$row < 4} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column < 5} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < 4} {incr row} {
        lappend result [expr {$matrix($row,4) / $matrix($row,$row) / $scale ** $row}]
    }
    return $result
}

# Model parameters from the held figures and the transient's output DC.
# The OTA input difference that holds output v is c0 + c1 v + c2 v^2 + c3 v^3,
# with |c1| = 1/A0, and the feedback returns minus sign(c1) beta v. The output
# is then its linear value less (c2 v^2 + c3 v^3) sign(c1) / (|c1| + beta),
# which the model writes as NL2 v^2 + NL3 v^3.
proc model::parameters {held output_dc} {
    set gain [dict get $held closed_gain]
    set beta [dict get $held beta]
    if {$gain <= 0 || $beta <= 0} {
        error "model: closed-loop gain $gain and feedback factor $beta must be positive"
    }

    # In phase 1 the output chopper passes the OTA output straight, so the
    # held gain must not invert.
    if {abs([dict get $held closed_phase]) > 90} {
        error "model: the held loop inverts (phase [dict get $held closed_phase] deg at 20 kHz)"
    }

    # The output must move against the level in the feedback path, by about
    # as much, or the loop has latched or is not negative feedback.
    set points {}
    foreach point [dict get $held transfer] {
        lassign $point level output error
        if {$level * $output > 0} {
            error "model: the output follows the feedback level at $level, so the static loop is not negative feedback"
        }
        if {abs($output + $level) > 0.01 + 0.1 * abs($level)} {
            error "model: the output is $output at level $level, so the loop does not hold it"
        }
        lappend points [list $output $error]
    }
    lassign [fit_cubic $points] c0 c1 c2 c3
    if {$c1 == 0} {
        error "model: the static transfer has no slope"
    }
    set sign [expr {$c1 > 0 ? 1.0 : -1.0}]
    set loop [expr {abs($c1) + $beta}]
    return [dict create \
        GAIN          $gain \
        CORNER_HZ     [dict get $held corner_hz] \
        POLE_HZ       [dict get $held pole_hz] \
        NL2           [expr {$sign * $c2 / $loop}] \
        NL3           [expr {$sign * $c3 / $loop}] \
        OFFSET_V      [expr {$output_dc / $gain}] \
        OTA_OFFSET_V  [dict get $held ota_offset_v] \
        NOISE_DENSITY [dict get $held noise_density] \
        A0_DB         [expr {20 * log10(1.0 / abs($c1))}]]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Window samples {time value} of a two-column record
proc model::read_samples {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[llength $lines] < 2} {
        error "model: $path holds no samples"
    }
    set points {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![finite [lindex $fields 0]] || ![finite [lindex $fields 1]]} {
            error "model: $path line $number is not a time and a value: $line"
        }
        lappend points $fields
    }
    return $points
}

# Amplitude at fsig of samples over whole periods
proc model::amplitude {points fsig from} {
    lassign [midphase::tone $points $fsig $from] inphase quadrature
    return [expr {hypot($inphase, $quadrature)}]
}

# THD of evenly spaced samples over whole periods of f0, from harmonics 2 to
# count, in dBc
proc model::thd {points f0 count} {
    if {[llength $points] < 2 * $count + 2} {
        error "model: [llength $points] samples cannot resolve $count harmonics"
    }
    set first [lindex $points 0 0]
    set spacing [expr {[lindex $points 1 0] - $first}]
    set span [expr {$spacing * [llength $points]}]
    set periods [expr {$span * $f0}]
    if {$spacing <= 0 || abs($periods - round($periods)) > 1e-6 * $periods} {
        error "model: the record spans $periods periods of $f0 Hz, not a whole number"
    }
    set distortion 0.0
    for {set harmonic 1} {$harmonic <= $count} {incr harmonic} {
        set level [amplitude $points [expr {$harmonic * $f0}] $first]
        if {$harmonic == 1} {
            set fundamental $level
        } else {
            set distortion [expr {$distortion + $level ** 2}]
        }
    }
    if {$fundamental <= 0} {
        error "model: the record holds no fundamental"
    }
    return [expr {10 * log10($distortion) - 20 * log10($fundamental)}]
}

# Level in dBc of every bin up to half the sample rate, as {frequency level}
# lines, for the datasheet's plot
proc model::spectrum {points f0} {
    set first [lindex $points 0 0]
    set spacing [expr {[lindex $points 1 0] - $first}]
    set resolution [expr {1.0 / ($spacing * [llength $points])}]
    set fundamental [amplitude $points $f0 $first]
    set lines {}
    for {set bin 1} {$bin < [llength $points] / 2} {incr bin} {
        set frequency [expr {$bin * $resolution}]
        set level [amplitude $points $frequency $first]
        lappend lines [format "%.6g %.3f" $frequency [expr {20 * log10(max($level, 1e-30) / $fundamental)}]]
    }
    return $lines
}

# Figure lines of the command
proc model::figure_lines {parameters transistor_db model_db thd_dbc} {
    set lines {}
    lappend lines [format "gain_error_db = %.4f" [expr {$model_db - $transistor_db}]]
    lappend lines [format "thd_dbc = %.2f" $thd_dbc]
    lappend lines [format "model_gain_db = %.4f" $model_db]
    lappend lines [format "transistor_gain_db = %.4f" $transistor_db]
    lappend lines [format "closed_gain = %.5g" [dict get $parameters GAIN]]
    lappend lines [format "corner_hz = %.4g" [dict get $parameters CORNER_HZ]]
    lappend lines [format "pole_khz = %.4g" [expr {[dict get $parameters POLE_HZ] / 1e3}]]
    lappend lines [format "noise_held_nv = %.4g" [expr {[dict get $parameters NOISE_DENSITY] * 1e9}]]
    lappend lines [format "offset_uv = %.4g" [expr {[dict get $parameters OFFSET_V] * 1e6}]]
    lappend lines [format "ota_offset_mv = %.4g" [expr {[dict get $parameters OTA_OFFSET_V] * 1e3}]]
    lappend lines [format "static_a0_db = %.4g" [dict get $parameters A0_DB]]
    lappend lines [format "nl2_per_v = %.4g" [dict get $parameters NL2]]
    lappend lines [format "nl3_per_v2 = %.4g" [dict get $parameters NL3]]
    return $lines
}

# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------

# The model's parameters, and the converter window of the transistor readout
proc model::write_parameters {parameters options path} {
    set items {}
    foreach name {GAIN CORNER_HZ POLE_HZ NL2 NL3 OFFSET_V OTA_OFFSET_V NOISE_DENSITY} {
        lappend items [format ".%s(%.9e)" $name [dict get $parameters $name]]
    }
    foreach {name key} {WINDOW_OPEN_NS open WINDOW_CLOSE_NS close} {
        lappend items [format ".%s(%.9e)" $name [expr {[dict get $options $key] * 1e9}]]
    }
    set handle [open $path w]
    puts $handle "// Model parameters of one corner, written by scripts/model.tcl"
    puts $handle "`define EGGMAR_MODEL_PARAMETERS [join $items {, }]"
    close $handle
}

# One record of the model's samples. The testbench clocks the model at the
# readout's half-period.
proc model::run_model {folder options frequency amplitude from_us periods name} {
    set record [file join $folder $name.dat]
    set arguments [list +half_us=[expr {[dict get $options half] * 1e6}] +frequency=$frequency \
        +amplitude=$amplitude +from_us=$from_us +periods=$periods +out=$record]
    if {[catch {exec vvp -n [file join $folder model_tb.vvp] {*}$arguments 2>@1} log]} {
        error "model: the model run $name failed: $log"
    }
    if {[regexp -line {^Error} $log]} {
        error "model: the model run $name reported: $log"
    }
    return [read_samples $record]
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

proc model::main {} {
    variable signal_hz
    variable thd_hz
    variable thd_from_us
    variable thd_periods
    variable harmonics
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "model: $name is not set"
        }
    }
    set root [pwd]
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]

    # held loop
    set deck [file join $folder model_held.sp]
    write_deck [file join $root bench model_held.sp] $header $netlist $root {} $deck
    set log [run_ngspice $deck $folder model_held]
    set held [held_figures $log]
    dict set held transfer [read_transfer $log]

    # transistor transient at 1 kHz, the gain bench's own deck
    # The deck states its amplitude and read start in gain.read, and the model
    # records take both from there.
    set deck [file join $folder model_tran.sp]
    write_deck [file join $root bench gain.sp] $header $netlist $root \
        [list ".param fsig=$signal_hz"] $deck
    run_ngspice $deck $folder model_tran
    lassign [midphase::read_wave [file join $folder gain.dat] out] times values
    set options [midphase::defaults]
    foreach {key value} [midphase::read_options [file join $folder gain.read]] {
        dict set options [string trimleft $key -] $value
    }
    set transistor_db [dict get [midphase::gain $times $values $options] gain_db]
    set amplitude [dict get $options ain]
    set from [dict get $options from]
    set output_dc [midphase::window_mean $times $values $options $from [expr {$from + 1.0 / $signal_hz}]]

    # model
    set parameters [parameters $held $output_dc]
    write_parameters $parameters $options [file join $folder model_parameters.svh]
    if {[catch {exec iverilog -g2012 -I $folder -o [file join $folder model_tb.vvp] \
            [file join $root bench model_tb.sv] [file join $root model eggmar_model.sv] 2>@1} log]} {
        error "model: iverilog failed: $log"
    }
    set points [run_model $folder $options $signal_hz $amplitude [expr {$from * 1e6}] 1 model_1k]
    set model_db [expr {20 * log10([amplitude $points $signal_hz $from] / $amplitude)}]
    set points [run_model $folder $options $thd_hz $amplitude $thd_from_us $thd_periods model_thd]
    set thd_dbc [thd $points $thd_hz $harmonics]

    puts [join [figure_lines $parameters $transistor_db $model_db $thd_dbc] \n]
}

# tclsh model.tcl spectrum RECORD OUTPUT writes the plot's data from a record
proc model::write_spectrum {record output} {
    variable thd_hz
    set handle [open $output w]
    puts $handle "# frequency level_dbc, from $record"
    puts $handle [join [spectrum [read_samples $record] $thd_hz] \n]
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[lindex $argv 0] eq "spectrum" && [llength $argv] == 3} {
        set command [list model::write_spectrum {*}[lrange $argv 1 2]]
    } elseif {[llength $argv] == 0} {
        set command model::main
    } else {
        puts stderr "usage: model.tcl ?spectrum RECORD OUTPUT?"
        exit 1
    }
    if {[catch $command message]} {
        puts stderr $message
        exit 1
    }
}
