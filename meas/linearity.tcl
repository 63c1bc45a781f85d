source [file join [file dirname [info script]] measure.tcl]

measure::main {
    measure::range_from_environment

    if {$argc != 1} {
        error "usage: linearity.tcl FILE"
    }
    set figures [measure::linearity [measure::read_pairs [lindex $argv 0] 256]]
    foreach name {inl_lsb dnl_lsb gain_error_pct offset_mv} {
        measure::report $name [dict get $figures $name]
    }
}
