# ==============================================================================
# test_noise_groups.tcl   Tests of the noise split by device group
# ==============================================================================

source [file join [file dirname [info script]] .. scripts noise_groups.tcl]

set cases [file join [file dirname [info script]] cases]

test "noise groups scale the density by power share" {
    set parts [noise::contributions [noise::read_summary [file join $cases noise_summary.txt]] 20.0]
    near [dict get $parts pair] [expr {20.0 * sqrt(13.0) / 5.0}] 1e-9
    near [dict get $parts sinks] 4.0 1e-9
    near [dict get $parts pseudo] 4.0 1e-9
    near [dict get $parts loads] 0.0 1e-12
}

test "noise groups leave mechanisms out and keep the rest as other" {
    set parts [noise::contributions [noise::read_summary [file join $cases noise_summary.txt]] 20.0]
    near [dict get $parts other] [expr {20.0 * sqrt(10.0) / 5.0}] 1e-9
}

test "noise groups add up to the density" {
    set parts [noise::contributions [noise::read_summary [file join $cases noise_summary.txt]] 20.0]
    set power 0.0
    foreach {group value} $parts {
        set power [expr {$power + $value * $value}]
    }
    near [expr {sqrt($power)}] 20.0 1e-9
}

test "noise groups read the density line" {
    near [noise::read_density [file join $cases noise_density.txt]] 20.0 1e-12
    expect {[catch {noise::read_density [file join $cases noise_summary.txt]}]}
}

test "noise groups fail on a garbled value" {
    expect {[catch {noise::read_summary [file join $cases noise_garbled.txt]}]}
}

test "noise groups fail on missing values" {
    expect {[catch {noise::read_summary [file join $cases noise_short.txt]} message]}
    expect {[string match "*values*" $message]}
}

test "noise groups fail on a missing file" {
    expect {[catch {noise::read_summary [file join $cases no_such_summary.txt]}]}
}
