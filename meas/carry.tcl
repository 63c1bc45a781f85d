source [file join [file dirname [info script]] measure.tcl]

measure::main {
    if {$argc != 4} {
        error "usage: carry.tcl FILE T_UP T_DOWN T_END"
    }
    lassign $argv path t_up t_down t_end
    foreach value [list $t_up $t_down $t_end] {
        if {![string is double -strict $value]} {
            error "time is not a number: $value"
        }
    }

    set pairs [measure::read_pairs $path 20]
    set figures [measure::carry $pairs $t_up $t_down $t_end]
    measure::report glitch_lsb [dict get $figures glitch_lsb]
    measure::report impulse_pvs [dict get $figures impulse_pvs]
}
