# ==============================================================================
# test_headroom.tcl   Tests of the headroom probe search and figures
# ==============================================================================

source [file join [file dirname [info script]] .. scripts headroom.tcl]

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    error "no figure $name"
}

# Probe search
test "headroom finds every finger of a flat core" {
    set table [headroom::probe_table [case_text core_flat.sp] ccia_core]
    expect {[headroom::paths $table xm1] eq {x2 x3}}
    expect {[headroom::paths $table xm2] eq {x4 x5}}
    expect {[headroom::paths $table xm7] eq {x15}}
}

test "headroom takes a finger with drain and source swapped" {
    set table [headroom::probe_table [case_text core_flat.sp] ccia_core]
    expect {"x3" in [headroom::paths $table xm1]}
}

test "headroom leaves the shorted dummy out" {
    set table [headroom::probe_table [case_text core_flat.sp] ccia_core]
    expect {"x0" ni [headroom::paths $table xmtail]}
}

test "headroom keeps drain and gate apart" {
    set table [headroom::probe_table [case_text core_flat.sp] ccia_core]
    expect {[headroom::paths $table xmc1] ne [headroom::paths $table xmc3]}
    expect {[headroom::paths $table xm8] ne [headroom::paths $table xm6]}
}

test "headroom probes a schematic core through its ota" {
    set table [headroom::probe_table [case_text core_hier.sp] ccia_core]
    expect {[headroom::paths $table xm1] eq {xota.xm1}}
    expect {[headroom::paths $table xmc4] eq {xota.xmc4}}
}

test "headroom fails on a missing device" {
    expect {[catch {headroom::probe_table [case_text core_missing.sp] ccia_core} message]}
    expect {[string match "*xm7*" $message]}
}

test "headroom fails without the core" {
    expect {[catch {headroom::probe_table [case_text core_hier.sp] ccia_top} message]}
    expect {[string match "*no subcircuit*" $message]}
}

test "headroom fails on an unclosed core" {
    expect {[catch {headroom::probe_table [case_text core_unclosed.sp] ccia_core}]}
}

# Figures
test "headroom reports the least margin in millivolts" {
    set table [headroom::probe_table [case_text core_flat.sp] ccia_core]
    set lines [headroom::figures [case_text headroom_ok.log] $table]
    near [figure $lines least_margin_mv] 52 1e-6
    near [figure $lines margin_xmc4_mv] 75 1e-6
    near [figure $lines op_shift_mv] 12.5 1e-9
    near [figure $lines gate_xm2_pa] 150 1e-6
    near [figure $lines gm_xm1_us] 590 1e-6
}

test "headroom fails without a transconductance" {
    set table [headroom::probe_table [case_text core_flat.sp] ccia_core]
    set log [regsub -line {^GM xm2 .*$} [case_text headroom_ok.log] {}]
    expect {[catch {headroom::figures $log $table} message]}
    expect {[string match "*transconductance*" $message]}
}

test "headroom picks the least margin in either order" {
    set table [headroom::probe_table [case_text core_flat.sp] ccia_core]
    set lines [headroom::figures [case_text headroom_swapped.log] $table]
    near [figure $lines least_margin_mv] 52 1e-6
    near [figure $lines margin_xmc3_mv] 75 1e-6
}

test "headroom fails on a missing margin" {
    set table [headroom::probe_table [case_text core_flat.sp] ccia_core]
    expect {[catch {headroom::figures [case_text headroom_short.log] $table} message]}
    expect {[string match "*xm9*" $message]}
}

test "headroom fails on a garbled margin" {
    set table [headroom::probe_table [case_text core_flat.sp] ccia_core]
    expect {[catch {headroom::figures [case_text headroom_garbled.log] $table}]}
}
