source [file join [file dirname [info script]] .. meas measure.tcl]
source [file join [file dirname [info script]] plot.tcl]

measure::main {
    if {$argc < 4} {
        error "usage: settle_edge.tcl PNG T_STEP T_END RUN..."
    }
    set argv [lassign $argv png t_step t_end]

    # ERROR FROM THE FINAL VALUE
    # The final value is the last sample before T_END, as in the settling
    # measurement, and the legend gives that measurement's time.
    set curves {}
    foreach run $argv {
        set pairs [measure::read_pairs [file join $run settle.txt] 20]
        lassign [plot::approach $pairs $t_step $t_end] points settled
        lappend curves [dict create points $points \
            label [format "%s: %.1f ns" [plot::run_label $run] $settled]]
    }

    set panel [dict create xlabel "Time from the step (ns)" \
        ylabel "Error from the final value (LSB)" curves $curves \
        xrange {0 150} xstep 25 yrange {-8 8} ystep 2 legend se \
        bands [list {-1 1 "#e3eedd"}]]
    plot::chart $png [list $panel]
}
