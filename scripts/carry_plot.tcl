source [file join [file dirname [info script]] .. meas measure.tcl]
source [file join [file dirname [info script]] plot.tcl]

measure::main {
    if {$argc < 5} {
        error "usage: carry_plot.tcl PNG T_UP T_DOWN T_END RUN..."
    }
    set argv [lassign $argv png t_up t_down t_end]
    measure::step_arguments carry_plot.tcl [list - $t_up $t_down $t_end]

    # OUTPUT FROM THE LOWER CODE'S LEVEL
    # Each run is drawn from its own settled level before the up step, so
    # corners with different offsets share one axis. The dashed lines are
    # the settled levels that the glitch measurement takes.
    set up {}
    set down {}
    set levels {}
    set index 0
    foreach run $argv {
        set pairs [measure::read_pairs [file join $run carry.txt] 20]
        set color [lindex $plot::palette $index]
        set lower [lindex [measure::window $pairs [expr {$t_up - 20e-9}] $t_up carry] end 1]
        set upper [lindex [measure::window $pairs $t_up $t_down carry] end 1]
        set rising {}
        set falling {}
        foreach pair $pairs {
            lassign $pair t v
            set level [expr {($v - $lower) / $measure::lsb}]
            lappend rising [expr {($t - $t_up) * 1e9}] $level
            lappend falling [expr {($t - $t_down) * 1e9}] $level
        }
        set glitch [dict get [measure::carry $pairs $t_up $t_down $t_end] glitch_lsb]
        lappend up [dict create points $rising color $color \
            label [format "%s: %.2f LSB" [plot::run_label $run] $glitch]]
        lappend down [dict create points $falling color $color]
        lappend levels [list [expr {($upper - $lower) / $measure::lsb}] $color]
        incr index
    }
    lappend levels [list 0 "#555555"]

    set common [dict create xrange {-10 90} xstep 20 yrange {-1 1.5} ystep 0.5 levels $levels]
    set left [dict merge $common [dict create xlabel "Time from the step 127 to 128 (ns)" \
        ylabel "VOUT from the code 127 level (LSB)" curves $up legend nw]]
    set right [dict merge $common [dict create xlabel "Time from the step 128 to 127 (ns)" \
        ylabel "" curves $down]]
    plot::chart $png [list $left $right] columns
}
