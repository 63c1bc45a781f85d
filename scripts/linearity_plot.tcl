source [file join [file dirname [info script]] .. meas measure.tcl]
source [file join [file dirname [info script]] plot.tcl]

measure::main {
    if {$argc != 2} {
        error "usage: linearity_plot.tcl SWEEP PNG"
    }
    lassign $argv sweep png

    # INL AND DNL
    # Both use the step of the endpoint line, as the linearity measurement does.
    set volts {}
    foreach pair [measure::read_pairs $sweep 256] {
        lappend volts [lindex $pair 1]
    }
    set step [measure::endpoint_step $volts]
    set inl {}
    set code 0
    foreach deviation [measure::inl_profile $volts] {
        lappend inl $code $deviation
        incr code
    }
    set dnl {}
    for {set code 1} {$code < [llength $volts]} {incr code} {
        set rise [expr {[lindex $volts $code] - [lindex $volts [expr {$code - 1}]]}]
        lappend dnl $code [expr {$rise / $step - 1.0}]
    }
    set figures [measure::linearity [measure::read_pairs $sweep 256]]

    set top [dict create xlabel "" ylabel "INL (LSB)" xrange {0 255} xstep 32 ystep 0.05 \
        curves [list [dict create points $inl \
            label [format "worst %.3f LSB" [dict get $figures inl_lsb]]]]]
    set bottom [dict create xlabel "Code" ylabel "DNL (LSB)" xrange {0 255} xstep 32 legend se \
        curves [list [dict create points $dnl color "#c0392b" \
            label [format "worst %.3f LSB" [dict get $figures dnl_lsb]]]]]
    plot::chart $png [list $top $bottom]
}
