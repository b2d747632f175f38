# ==============================================================================
# test_wells.tcl   Tests of the n-well junction netlist
# ==============================================================================

source [file join [file dirname [info script]] .. scripts wells_spice.tcl]

set cases [file join [file dirname [info script]] cases]
set core_ports {vdd vss inp inn outp outn tail nul wb}

proc instance_line {lines} {
    foreach line $lines {
        if {[string match "xwell_wb *" $line]} {
            return $line
        }
    }
    error "no xwell_wb line"
}

test "wells sums area and perimeter on wb" {
    set lines [wells::subcircuit [wells::read_report [file join $cases wells_ok.txt]] $core_ports]
    regexp {ab=(\S+) pb=(\S+)} [instance_line $lines] -> area perimeter
    near $area 2444.34e-12 1e-17
    near $perimeter 215.08e-6 1e-11
}

test "wells leaves supply wells out and lists inner ones" {
    set lines [wells::subcircuit [wells::read_report [file join $cases wells_ok.txt]] $core_ports]
    expect {![string match "*XMtail*" [join $lines]]}
    expect {[string match "* d1 well of XMc1*" [lsearch -inline $lines "* d1*"]]}
}

test "wells reads the core ports" {
    set ports [wells::core_ports [file join [file dirname [info script]] .. spice ccia_core.sp]]
    expect {"wb" in $ports && "tail" in $ports && "d1" ni $ports}
}

test "wells fails without a well on wb" {
    expect {[catch {wells::subcircuit [wells::read_report [file join $cases wells_no_wb.txt]] $core_ports}]}
}

test "wells fails on a short line" {
    expect {[catch {wells::read_report [file join $cases wells_short.txt]} message]}
    expect {[string match "*fields*" $message]}
}

test "wells fails on a garbled area" {
    expect {[catch {wells::read_report [file join $cases wells_garbled.txt]}]}
}

test "wells fails on a missing report" {
    expect {[catch {wells::read_report [file join $cases no_such_report.txt]}]}
}
