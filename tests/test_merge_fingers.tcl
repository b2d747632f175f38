# ==============================================================================
# test_merge_fingers.tcl   Tests of the parallel finger merge
# ==============================================================================

source [file join [file dirname [info script]] .. scripts merge_fingers.tcl]

set cases [file join [file dirname [info script]] cases]

proc instance {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    error "no instance $name"
}

proc parameter {line name} {
    foreach word $line {
        if {[regexp "^$name=(.*)\$" $word -> value]} {
            return $value
        }
    }
    error "no $name in $line"
}

test "merge joins fingers with drain and source in either order" {
    set text [merge::merge_text [case_text fingers.sp]]
    set line [instance $text X1]
    near [parameter $line w] 4e-6 1e-12
    expect {[parameter $line ng] == 2}
    expect {[catch {instance $text X2}]}
}

test "merge sums junctions on each net, not on each label" {
    set line [instance [merge::merge_text [case_text fingers.sp]] X1]
    near [parameter $line ad] 2e-12 1e-18
    near [parameter $line as] 5e-12 1e-18
    near [parameter $line pd] 6e-6 1e-12
    near [parameter $line ps] 12e-6 1e-12
}

test "merge keeps another length apart" {
    set line [instance [merge::merge_text [case_text fingers.sp]] X3]
    expect {[parameter $line ng] == 1}
    near [parameter $line l] 2e-6 1e-12
}

test "merge keeps capacitors and other devices" {
    set text [merge::merge_text [case_text fingers.sp]]
    expect {[string match "*X4 xp cp cap_cmim*" $text]}
    expect {[string match "*C0 d vss 1.5e-16*" $text]}
    expect {[parameter [instance $text X5] ng] == 1}
}

test "merge splits a shorted dummy's junctions evenly" {
    set line [instance [merge::merge_text [case_text fingers.sp]] X0]
    near [parameter $line ad] 3e-12 1e-18
    near [parameter $line as] 3e-12 1e-18
}

test "merge fails on an instance that has fingers already" {
    expect {[catch {merge::merge_text [case_text fingers_ng.sp]} message]}
    expect {[string match "*ng*" $message]}
}

test "merge fails on fingers with other parameters" {
    expect {[catch {merge::merge_text [case_text fingers_params.sp]}]}
}

test "merge fails on a garbled number" {
    expect {[catch {merge::value 2uu}]}
    near [merge::value 8.75u] 8.75e-6 1e-15
    near [merge::value 1meg] 1e6 1e-6
}
