source [file join [file dirname [info script]] measure.tcl]

measure::main {
    measure::range_from_environment

    lassign [measure::step_arguments settle.tcl $argv] path t_up t_down t_end

    set pairs [measure::read_pairs $path 20]
    set up [measure::settling $pairs $t_up $t_down]
    set down [measure::settling $pairs $t_down $t_end]
    set overshoot_up [measure::overshoot $pairs $t_up $t_down]
    set overshoot_down [measure::overshoot $pairs $t_down $t_end]
    measure::report up_ns $up
    measure::report down_ns $down
    measure::report overshoot_up_lsb $overshoot_up
    measure::report overshoot_down_lsb $overshoot_down
    measure::report overshoot_lsb [expr {max($overshoot_up, $overshoot_down)}]
}
