source [file join [file dirname [info script]] measure.tcl]

measure::main {
    if {$argc != 4} {
        error "usage: settle.tcl FILE T_UP T_DOWN T_END"
    }
    lassign $argv path t_up t_down t_end
    foreach value [list $t_up $t_down $t_end] {
        if {![string is double -strict $value]} {
            error "time is not a number: $value"
        }
    }
    if {!($t_up < $t_down && $t_down < $t_end)} {
        error "times must satisfy T_UP < T_DOWN < T_END"
    }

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
