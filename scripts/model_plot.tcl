source [file join [file dirname [info script]] .. meas measure.tcl]
source [file join [file dirname [info script]] plot.tcl]

measure::main {
    if {$argc < 2} {
        error "usage: model_plot.tcl PNG RUN..."
    }
    set argv [lassign $argv png]
    set colors {"#1f4e9c" "#7fa3e0" "#c0392b" "#eba59c"}

    # ERROR FROM THE FINAL VALUE, BOTH EDGES
    set panels {}
    foreach {edge t_step t_end} {rising 100e-9 1.1e-6 falling 1.1e-6 2.1e-6} {
        set curves {}
        set index 0
        foreach run $argv {
            foreach {view file} {transistors step.txt model model_step.txt} {
                set pairs [measure::read_pairs [file join $run $file] 20]
                lassign [plot::approach $pairs $t_step $t_end] points settled
                lappend curves [dict create points $points \
                    color [lindex $colors [expr {$index % [llength $colors]}]] \
                    label [format "%s %s: %.1f ns" [plot::run_label $run] $view $settled]]
                incr index
            }
        }
        lappend panels [dict create xlabel "Time from the $edge step (ns)" \
            ylabel "Error from the final value (LSB)" curves $curves \
            xrange {0 80} xstep 20 yrange {-8 8} ystep 2 legend se \
            bands [list {-1 1 "#e3eedd"}]]
    }
    plot::chart $png $panels columns
}
