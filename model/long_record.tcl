source [file join [file dirname [file normalize [info script]]] fit.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set osdi [file join $root build model rouse_ladder.osdi]

set codes 10000
set interval 300e-9
set edge_delay 1e-9
set edge 0.2e-9
set smallest 1
set largest 24
set seed 20261225
set vdd 1.8

# Park and Miller's minimal standard generator, so the walk is the same on
# every Tcl
proc random {} {
    set ::seed [expr {($::seed * 16807) % 2147483647}]
    return [expr {double($::seed) / 2147483647}]
}

# Random walk of 1 to 24 LSB steps that turns back at the ends of the range
proc walk {} {
    set code 128
    set walk [list $code]
    for {set k 1} {$k < $::codes} {incr k} {
        set size [expr {$::smallest + int([random] * ($::largest - $::smallest + 1))}]
        set sign [expr {[random] < 0.5 ? -1 : 1}]
        set next [expr {$code + $sign * $size}]
        if {$next < 0 || $next > 255} {
            set next [expr {$code - $sign * $size}]
        }
        set code $next
        lappend walk $code
    }
    return $walk
}

# One PWL source a bit, with a point pair at each change of that bit
proc bit_sources {walk path} {
    set channel [open $path w]
    puts $channel "* CODE BUS OF THE LONG RECORD\n* Written by model/long_record.tcl.\n"
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set level [expr {(([lindex $walk 0] >> $bit) & 1) * $::vdd}]
        set points [list 0 $level]
        for {set k 1} {$k < [llength $walk]} {incr k} {
            set next [expr {(([lindex $walk $k] >> $bit) & 1) * $::vdd}]
            if {$next != $level} {
                set t [expr {$k * $::interval + $::edge_delay}]
                lappend points [format %.6e $t] $level [format %.6e [expr {$t + $::edge}]] $next
                set level $next
            }
        }
        puts $channel "VB$bit b${bit}_source 0 pwl("
        foreach {t v} $points {
            puts $channel "+ $t $v"
        }
        puts $channel "+ )\nRB$bit b${bit}_source b$bit 1k"
    }
    close $channel
}

proc card_parameters {path} {
    set text [measure::read_text $path]
    if {![regexp -line {^\.model\s+(\S+)\s+rouse_ladder\s*$} $text - name]} {
        error "$path: no .model card of rouse_ladder"
    }
    set parameters [dict create name $name]
    foreach {- key value} [regexp -all -inline -line {^\+\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
        dict set parameters $key $value
    }
    foreach key {gain_error offset} {
        if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
            error "$path: no number for $key"
        }
    }
    return $parameters
}

measure::main {
    if {[llength $argv] != 2} {
        error "usage: long_record.tcl MODEL_CARD FOLDER"
    }
    lassign $argv card folder
    set card [file normalize $card]
    set folder [file normalize $folder]
    if {![file exists $osdi]} {
        error "$osdi is missing; run make model"
    }
    set parameters [card_parameters $card]
    file mkdir $folder

    set walk [walk]
    set bits [file join $folder bits.inc]
    bit_sources $walk $bits

    set stop [format %.6e [expr {$codes * $interval + $interval / 2}]]
    fit::simulate [file join $root model decks long_record.sp] $folder long_record \
        [list @ROOT@ $root @BITS@ $bits @PARAMETERS@ $card @MODEL@ [dict get $parameters name] \
            @OSDI@ $osdi @STOP@ $stop @OUTPUT@ long_record.txt]
    set rows [fit::read_rows long_record.txt 2 [expr {$codes + 1}]]

    # Settled value of each code, with the fitted gain and offset
    set gain [expr {1 + [dict get $parameters gain_error]}]
    set offset [dict get $parameters offset]
    set worst 0.0
    set worst_time 0.0
    set worst_ideal 0.0
    for {set m 1} {$m <= $codes} {incr m} {
        lassign [lindex $rows $m] t vout
        if {abs($t - $m * $interval) > 1e-12} {
            error "long_record.txt: point $m is at $t s, not at [expr {$m * $interval}] s"
        }
        set code [lindex $walk [expr {$m - 1}]]
        set settled [expr {0.1 + $offset + $gain * 0.4 * $code / 256}]
        set error [expr {($vout - $settled) / $measure::lsb}]
        set ideal [expr {($vout - [measure::ideal $code]) / $measure::lsb}]
        if {abs($error) > abs($worst)} {
            set worst $error
            set worst_time $t
        }
        if {abs($ideal) > abs($worst_ideal)} {
            set worst_ideal $ideal
        }
    }

    set steps {}
    for {set k 1} {$k < $codes} {incr k} {
        lappend steps [expr {abs([lindex $walk $k] - [lindex $walk [expr {$k - 1}]])}]
    }
    measure::report codes $codes
    measure::report largest_step_lsb [tcl::mathfunc::max {*}$steps]
    measure::report smallest_step_lsb [tcl::mathfunc::min {*}$steps]
    measure::report worst_settling_error_lsb $worst
    measure::report worst_settling_error_at_us [expr {$worst_time * 1e6}]
    measure::report worst_error_from_ideal_lsb $worst_ideal
}
