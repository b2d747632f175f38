# ==============================================================================
# test_midphase.tcl   Known-answer tests of the mid-phase readout
# ==============================================================================

source [file join [file dirname [info script]] .. scripts midphase.tcl]

# Synthetic chopped output
# A sine of the given amplitude that lags by the share glitch in the first
# 2 us after every chopper edge, as an output still settling, plus an offset,
# sampled every 0.25 us.
proc synthetic {path amplitude fsig stop {glitch 0.0} {offset 0.0}} {
    set handle [open $path w]
    puts $handle "time v(out)"
    set pi [expr {acos(-1)}]
    set step 0.25e-6
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set inside [expr {fmod($time, 25e-6)}]
        set value [expr {$offset + $amplitude * sin(2 * $pi * $fsig * $time)}]
        if {$inside < 2e-6} {
            set value [expr {$value * (1.0 - $glitch)}]
        }
        puts $handle [format "%.9e %.9e" $time $value]
    }
    close $handle
}

proc figures {arguments} {
    set lines {}
    set channel [open "|[list tclsh [file join [file dirname [info script]] .. scripts midphase.tcl] {*}$arguments] 2>@1" r]
    set text [read $channel]
    if {[catch {close $channel}]} {
        return [list failed $text]
    }
    set result {}
    foreach line [split [string trim $text] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] midphase_test_[pid]]
file mkdir $folder

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

test "gain of 100 at 1 kHz reads 40 dB" {
    synthetic $folder/sine.dat 0.2 1000 2.2e-3 0.5
    set result [figures [list gain $folder/sine.dat -fsig 1000 -ain 2e-3 -from 1e-3]]
    near [dict get $result gain_db] 40.0 0.01
}

test "gain of 50 reads 6.02 dB less" {
    synthetic $folder/half.dat 0.1 1000 2.2e-3
    set result [figures [list gain $folder/half.dat -fsig 1000 -ain 2e-3 -from 1e-3]]
    near [dict get $result gain_db] 33.979 0.01
}

test "settling after the edge stays out of the window" {
    synthetic $folder/spike.dat 0.2 1000 2.2e-3 0.5
    set result [figures [list gain $folder/spike.dat -fsig 1000 -ain 2e-3 -from 1e-3]]
    near [dict get $result gain_db] 40.0 0.01
    set whole [figures [list gain $folder/sine.dat -fsig 1000 -ain 2e-3 -from 1e-3 -open 0]]
    expect {[dict get $whole gain_db] < 39.8}
    expect {[dict get $result gain_mean_db] < 39.8}
}

test "200 Hz over one period of 200 half-periods" {
    synthetic $folder/slow.dat 0.2 200 6.1e-3
    set result [figures [list gain $folder/slow.dat -fsig 200 -ain 2e-3 -from 1e-3]]
    near [dict get $result gain_db] 40.0 0.01
    near [dict get $result gain_mean_db] 40.0 0.01
}

test "inverted output fails" {
    synthetic $folder/inverted.dat -0.2 1000 2.2e-3
    set result [figures [list gain $folder/inverted.dat -fsig 1000 -ain 2e-3 -from 1e-3]]
    expect {[lindex $result 0] eq "failed"}
}

test "absent output gives its gain, whatever its sign" {
    synthetic $folder/absent.dat -2e-6 1000 2.2e-3
    set result [figures [list gain $folder/absent.dat -fsig 1000 -ain 2e-3 -from 1e-3]]
    near [dict get $result gain_db] -60.0 0.05
    synthetic $folder/faint.dat 4e-6 1000 2.2e-3
    set result [figures [list gain $folder/faint.dat -fsig 1000 -ain 2e-3 -from 1e-3]]
    near [dict get $result gain_db] -53.98 0.05
}

test "flat output fails" {
    synthetic $folder/flat.dat 0.0 1000 2.2e-3
    set result [figures [list gain $folder/flat.dat -fsig 1000 -ain 2e-3 -from 1e-3]]
    expect {[lindex $result 0] eq "failed"}
}

test "level reads the window mean and scales it" {
    synthetic $folder/level.dat 0.0 1000 1.2e-3 0.0 0.05
    set result [figures [list level $folder/level.dat -from 1e-4 -to 1.1e-3 -name selftest_mv -scale 1e3]]
    near [dict get $result selftest_mv] 50.0 0.001
}

test "level subtracts the baseline window" {
    set handle [open $folder/step.dat w]
    puts $handle "time v(out)"
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 0.25e-6}]
        puts $handle [format "%.9e %.9e" $time [expr {$time < 500e-6 ? 0.004 : 0.104}]]
    }
    close $handle
    set result [figures [list level $folder/step.dat -from 600e-6 -to 1e-3 \
        -base_from 200e-6 -base_to 500e-6 -name selftest_mv -scale 1e3]]
    near [dict get $result selftest_mv] 100.0 0.001
    set swapped [figures [list level $folder/step.dat -from 200e-6 -to 500e-6 \
        -base_from 600e-6 -base_to 1e-3 -name selftest_mv -scale 1e3]]
    near [dict get $swapped selftest_mv] -100.0 0.001
}

test "level needs whole chopper periods" {
    set result [figures [list level $folder/level.dat -from 1e-4 -to 1.125e-3 -name x]]
    expect {[lindex $result 0] eq "failed"}
}

test "options come from the deck's read file" {
    set handle [open $folder/sine.read w]
    puts $handle "-fsig 1000 -ain 2e-3\n-from 1e-3"
    close $handle
    set result [figures [list gain $folder/sine.dat -read $folder/sine.read]]
    near [dict get $result gain_db] 40.0 0.01
}

test "an option given twice fails" {
    set result [figures [list gain $folder/sine.dat -read $folder/sine.read -from 1.05e-3]]
    expect {[lindex $result 0] eq "failed"}
}

test "read file without pairs fails" {
    set result [figures [list level $folder/level.dat -name x \
        -read [file join [file dirname [info script]] cases odd_options.read]]]
    expect {[lindex $result 0] eq "failed"}
}

test "missing file fails" {
    set result [figures [list gain $folder/none.dat -fsig 1000 -ain 2e-3 -from 1e-3]]
    expect {[lindex $result 0] eq "failed"}
}

test "garbled line fails" {
    set result [figures [list level [file join [file dirname [info script]] cases garbled.dat] -from 0 -to 5e-5 -name x]]
    expect {[lindex $result 0] eq "failed"}
}

test "missing column fails" {
    set result [figures [list level [file join [file dirname [info script]] cases no_column.dat] -from 0 -to 5e-5 -name x]]
    expect {[lindex $result 0] eq "failed"}
}

test "waveform too short fails" {
    set result [figures [list gain $folder/sine.dat -fsig 1000 -ain 2e-3 -from 1.5e-3]]
    expect {[lindex $result 0] eq "failed"}
}

file delete -force $folder
