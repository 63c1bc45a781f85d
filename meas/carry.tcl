source [file join [file dirname [info script]] measure.tcl]

measure::main {
    measure::range_from_environment

    lassign [measure::step_arguments carry.tcl $argv] path t_up t_down t_end

    set pairs [measure::read_pairs $path 20]
    set figures [measure::carry $pairs $t_up $t_down $t_end]
    measure::report glitch_lsb [dict get $figures glitch_lsb]
    measure::report impulse_pvs [dict get $figures impulse_pvs]
}
