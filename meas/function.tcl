source [file join [file dirname [info script]] measure.tcl]

measure::main {
    measure::range_from_environment

    if {$argc != 2} {
        error "usage: function.tcl FILE SEQUENCE"
    }
    lassign $argv path sequence
    set pairs [measure::read_pairs $path 2]
    set samples [measure::read_pairs $sequence]
    if {[catch {measure::function_error $pairs $samples} worst]} {
        error "$sequence: $worst"
    }
    measure::report error_lsb $worst
}
