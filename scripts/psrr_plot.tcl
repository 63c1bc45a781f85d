source [file join [file dirname [info script]] plot.tcl]

if {[catch {
    if {$argc != 2} {
        error "usage: psrr_plot.tcl RUN PNG"
    }
    lassign $argv run png

    set points {}
    foreach row [plot::read_columns [file join $run psrr.txt] 2] {
        lappend points {*}$row
    }
    set panel [dict create xlabel "Frequency (Hz)" ylabel "Supply rejection, VDD to VOUT (dB)" \
        xlog 1 xrange {1e2 1e9} yrange {0 80} ystep 10 \
        curves [list [dict create points $points label [format "%s: %.1f dB at 1 MHz, %.1f dB at 10 MHz" \
            [plot::run_label $run] [plot::printed $run psrr_1mhz_db] [plot::printed $run psrr_10mhz_db]]]]]
    plot::chart $png [list $panel]
} message]} {
    puts stderr "psrr_plot.tcl: $message"
    exit 1
}
