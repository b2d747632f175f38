# ==============================================================================
# test_model.tcl   Known-answer tests of the model parameter extraction
# ==============================================================================

source [file join [file dirname [info script]] .. scripts model.tcl]

set model_root [file normalize [file join [file dirname [info script]] ..]]

proc raises {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "expected an error matching '$pattern'"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# Points of c0 + c1 x + c2 x^2 + c3 x^3 at the given x
proc cubic_points {coefficients xs} {
    lassign $coefficients c0 c1 c2 c3
    set points {}
    foreach x $xs {
        lappend points [list $x [expr {$c0 + $c1 * $x + $c2 * $x ** 2 + $c3 * $x ** 3}]]
    }
    return $points
}

# Held figures of a loop with a known static transfer
proc held_case {c1 c2 c3 {beta 0.007} {sense -1}} {
    set transfer {}
    foreach output {-0.3 -0.2 -0.1 0.0 0.1 0.2 0.3} {
        set level [expr {$sense * $output}]
        set error [expr {1e-9 + $c1 * $output + $c2 * $output ** 2 + $c3 * $output ** 3}]
        lappend transfer [list $level $output $error]
    }
    return [dict create closed_gain 99.0 closed_phase 0.5 corner_hz 800.0 pole_hz 5e5 \
        beta $beta ota_offset_v 1e-4 noise_density 2e-8 transfer $transfer]
}

# Samples over whole periods: a fundamental and harmonics {order level_dbc}
proc harmonic_samples {f0 periods per_period amplitude harmonics} {
    set pi [expr {acos(-1)}]
    set count [expr {$periods * $per_period}]
    set spacing [expr {1.0 / ($f0 * $per_period)}]
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {1e-3 + ($index + 0.5) * $spacing}]
        set phase [expr {2 * $pi * $f0 * ($time - 1e-3)}]
        set value [expr {$amplitude * sin($phase)}]
        foreach {order level} $harmonics {
            set value [expr {$value + $amplitude * 10 ** ($level / 20.0) * sin($order * $phase + 0.3)}]
        }
        lappend points [list $time $value]
    }
    return $points
}

# ------------------------------------------------------------------------------
# Cubic fit
# ------------------------------------------------------------------------------

test model_fit_known_cubic {
    set points [cubic_points {2e-9 1.7e-5 -3e-8 2.5e-6} {-0.3 -0.2 -0.1 0 0.1 0.2 0.3}]
    lassign [model::fit_cubic $points] c0 c1 c2 c3
    near $c0 2e-9 1e-13
    near $c1 1.7e-5 1e-11
    near $c2 -3e-8 1e-11
    near $c3 2.5e-6 1e-9
}

test model_fit_point_order {
    set points [cubic_points {0 1e-5 4e-7 -2e-6} {0.3 -0.1 0.2 -0.3 0 0.1 -0.2}]
    lassign [model::fit_cubic $points] c0 c1 c2 c3
    near $c2 4e-7 1e-11
    near $c3 -2e-6 1e-9
    lassign [model::fit_cubic [lreverse $points]] r0 r1 r2 r3
    near $r3 $c3 1e-12
}

test model_fit_too_few {
    raises {model::fit_cubic {{0 0} {1 1} {2 4}}} "*at least 4 points*"
}

test model_fit_no_spread {
    raises {model::fit_cubic {{0 0} {0 1} {0 2} {0 3}}} "*do not spread*"
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

test model_parameters_known {
    set parameters [model::parameters [held_case 1.7e-5 -3e-8 2.5e-6] 3e-4]
    set loop [expr {1.7e-5 + 0.007}]
    near [dict get $parameters NL2] [expr {-3e-8 / $loop}] 1e-12
    near [dict get $parameters NL3] [expr {2.5e-6 / $loop}] 1e-9
    near [dict get $parameters A0_DB] [expr {20 * log10(1 / 1.7e-5)}] 1e-3
    near [dict get $parameters OFFSET_V] [expr {3e-4 / 99.0}] 1e-12
    near [dict get $parameters GAIN] 99.0 0
    near [dict get $parameters OTA_OFFSET_V] 1e-4 0
}

# An OTA inverting from its input difference, with the feedback crossed the
# other way, has the same loop and must give the same output error.
test model_parameters_other_sense {
    set straight [model::parameters [held_case 1.7e-5 -3e-8 2.5e-6] 0]
    set crossed [model::parameters [held_case -1.7e-5 3e-8 -2.5e-6] 0]
    near [dict get $crossed NL2] [dict get $straight NL2] 1e-15
    near [dict get $crossed NL3] [dict get $straight NL3] 1e-12
    expect {[dict get $straight NL3] > 0}
}

test model_parameters_positive_feedback {
    raises {model::parameters [held_case 1.7e-5 0 0 0.007 1] 0} "*not negative feedback*"
}

test model_parameters_inverting {
    set held [held_case 1.7e-5 0 0]
    dict set held closed_phase 179.0
    raises {model::parameters $held 0} "*inverts*"
}

# ------------------------------------------------------------------------------
# Held log
# ------------------------------------------------------------------------------

test model_held_log {
    set held [model::held_figures [case_text model_held_ok.log]]
    near [dict get $held beta] 0.00716711 1e-12
    near [dict get $held pole_hz] 506108 0
    near [dict get $held noise_density] 2.14822e-8 1e-15
    near [dict get $held closed_phase] -0.141 0
}

test model_held_log_missing_figure {
    raises {model::held_figures [case_text model_held_no_beta.log]} "*no beta*"
}

test model_held_log_garbled {
    raises {model::held_figures [case_text model_held_garbled.log]} "*beta is not a number*"
}

test model_transfer_log {
    set transfer [model::read_transfer [case_text model_transfer.log]]
    expect {[llength $transfer] == 6}
    expect {[lindex $transfer 1] eq {-0.1 0.100345 1.71301E-06}}
    set held [model::held_figures [case_text model_held_ok.log]]
    dict set held transfer $transfer
    near [dict get [model::parameters $held 0] A0_DB] 95.4 0.2
}

test model_transfer_garbled {
    raises {model::read_transfer [case_text model_transfer_garbled.log]} "*not numeric*"
}

test model_transfer_no_levels {
    raises {model::read_transfer [case_text model_held_ok.log]} "*no sweep levels*"
}

# A level listed but not printed, as when a line is cut
test model_transfer_missing_level {
    set text [string map {"transfer 0.1 -0.100214 -1.71077E-06\n" ""} [case_text model_transfer.log]]
    raises {model::read_transfer $text} "*0 transfer lines for level 0.1*"
}

# A level that the output does not follow is a latched loop.
test model_transfer_latched {
    set held [held_case 1.7e-5 0 0]
    dict set held transfer [lreplace [dict get $held transfer] 0 0 {0.3 -1.03 -0.3}]
    raises {model::parameters $held 0} "*does not hold it*"
}

# ------------------------------------------------------------------------------
# THD and gain readout
# ------------------------------------------------------------------------------

test model_thd_known {
    set points [harmonic_samples 400.0 10 100 0.2 {3 -50.0}]
    near [model::thd $points 400.0 10] -50.0 0.05
}

# Two harmonics add as powers: -40 dBc and -46 dBc give -39.03 dBc.
test model_thd_two_harmonics {
    set points [harmonic_samples 400.0 10 100 0.2 {2 -40.0 3 -46.0}]
    near [model::thd $points 400.0 10] -39.03 0.05
}

# A harmonic past the last one counted is not distortion here.
test model_thd_outside_count {
    set points [harmonic_samples 400.0 10 100 0.2 {3 -60.0 12 -20.0}]
    near [model::thd $points 400.0 10] -60.0 0.05
}

test model_thd_part_period {
    set points [lrange [harmonic_samples 400.0 10 100 0.2 {3 -50.0}] 0 949]
    raises {model::thd $points 400.0 10} "*not a whole number*"
}

test model_amplitude_known {
    set points [harmonic_samples 1000.0 1 40 0.197 {}]
    near [model::amplitude $points 1000.0 1e-3] 0.197 1e-6
}

test model_samples_garbled {
    raises {model::read_samples [file join $model_root tests cases model_samples_garbled.dat]} "*line 3*"
}

test model_samples_missing {
    raises {model::read_samples [file join $model_root tests cases model_absent.dat]} "*cannot read*"
}

# ------------------------------------------------------------------------------
# Deck flattening
# ------------------------------------------------------------------------------

test model_flatten_nested {
    set text [model::flatten [file join $model_root tests cases model_outer.sp] $model_root]
    expect {[string first "c1 a 0 1p" $text] > [string first "* inner" $text]}
    expect {[string first "r1 a 0 1k" $text] > 0}
    expect {[string first ".include" $text] < 0}
    expect {[string first "pre_osdi [file join $model_root build osdi spinvalve.osdi]" $text] > 0}
}

test model_flatten_missing {
    raises {model::flatten [file join $model_root tests cases model_missing_include.sp] $model_root} "*cannot read*model_absent.sp"
}

test model_finite {
    expect {[model::finite 1.5e-3]}
    expect {![model::finite nan]}
    expect {![model::finite -inf]}
    expect {![model::finite 1.5x]}
}

# ------------------------------------------------------------------------------
# Run log
# ------------------------------------------------------------------------------

test model_log_retried_sweep {
    expect {[model::fatal_error [case_text model_sweep_retried.log]] eq ""}
}

test model_log_failed_sweep {
    expect {[string match "Error: the loop does not hold*" [model::fatal_error [case_text model_sweep_failed.log]]]}
}

test model_log_cut_sweep {
    expect {[model::fatal_error [case_text model_sweep_cut.log]] eq "the sweep did not end"}
}

test model_log_error_outside {
    expect {[string match "Error: Transient op failed*" [model::fatal_error [case_text model_error_outside.log]]]}
}

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

# The model gets the converter window of the transistor readout, in ns.
test model_parameter_file {
    set parameters [model::parameters [held_case 1.7e-5 -3e-8 2.5e-6] 3e-4]
    set path [file join [file dirname [info script]] .. build model_parameters_test.svh]
    file mkdir [file dirname $path]
    model::write_parameters $parameters [dict create open 3e-6 close 22e-6] $path
    set handle [open $path r]
    set text [read $handle]
    close $handle
    file delete $path
    expect {[string first ".WINDOW_OPEN_NS(3.000000000e+03)" $text] > 0}
    expect {[string first ".WINDOW_CLOSE_NS(2.200000000e+04)" $text] > 0}
    expect {[string first ".GAIN(9.900000000e+01)" $text] > 0}
}
