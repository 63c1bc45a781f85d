source [file join [file dirname [info script]] plot.tcl]

if {[catch {
    if {$argc < 2} {
        error "usage: loop_plot.tcl PNG RUN..."
    }
    set argv [lassign $argv png]

    set gain {}
    set phase {}
    foreach run $argv {
        set magnitude {}
        set angle {}
        foreach row [plot::read_columns [file join $run loop.txt] 3] {
            lassign $row frequency decibels degrees
            lappend magnitude $frequency $decibels
            lappend angle $frequency $degrees
        }
        set label [format "%s: %.1f MHz, %.1f deg" [plot::run_label $run] \
            [plot::printed $run ugf_mhz] [plot::printed $run pm_deg]]
        lappend gain [dict create points $magnitude label $label]
        lappend phase [dict create points $angle]
    }

    set top [dict create xlabel "" ylabel "Loop gain (dB)" curves $gain \
        xlog 1 xrange {1e3 1e9} yrange {-80 100} ystep 20 legend sw \
        levels [list {0 "#555555"}]]
    set bottom [dict create xlabel "Frequency (Hz)" ylabel "Phase (deg)" curves $phase \
        xlog 1 xrange {1e3 1e9} yrange {-360 0} ystep 90 \
        levels [list {-180 "#555555"}]]
    plot::chart $png [list $top $bottom]
} message]} {
    puts stderr "loop_plot.tcl: $message"
    exit 1
}
