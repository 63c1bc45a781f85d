source [file join [file dirname [info script]] .. meas measure.tcl]

measure::main {
    if {$argc != 2} {
        error "usage: inl_curve.tcl SWEEP OUTPUT"
    }
    lassign $argv sweep output

    set volts {}
    foreach pair [measure::read_pairs $sweep 256] {
        lappend volts [lindex $pair 1]
    }
    set channel [open $output w]
    set code 0
    foreach deviation [measure::inl_profile $volts] {
        puts $channel "$code $deviation"
        incr code
    }
    close $channel
}
