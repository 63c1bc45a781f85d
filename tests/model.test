package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root model fit.tcl]

proc near {expected actual tolerance} {
    if {abs($actual - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$actual is not within [expr {100 * $tolerance}] % of $expected"
}

set pi 3.14159265358979323846

# SYNTHETIC LOOPS

# Rows as the loop deck writes them, for A0 / ((1 + s / w1)(1 + s / (q w0) + s^2 / w0^2))
proc loop_rows {dc_gain gbw pair_frequency q} {
    set pole1 [expr {$gbw / $dc_gain}]
    set rows {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {0.1 * 10 ** ($k / 40.0)}]
        set ratio [expr {$f / $pair_frequency}]
        set gain [expr {$dc_gain / sqrt(1 + ($f / $pole1) ** 2)
            / sqrt((1 - $ratio ** 2) ** 2 + ($ratio / $q) ** 2)}]
        set phase [expr {(-atan($f / $pole1) - atan2($ratio / $q, 1 - $ratio ** 2)) * 180 / $::pi}]
        lappend rows [list $f [expr {20 * log10($gain)}] $f $phase]
    }
    return $rows
}

test loop-complex-pair {a complex pair and the dominant pole come back} -body {
    set fit [fit::loop [loop_rows 1e6 25e6 100e6 0.7]]
    list [near 100e6 [dict get $fit pair_frequency] 0.01] \
        [near 0.7 [dict get $fit pair_q] 0.02] \
        [near 25e6 [dict get $fit gbw] 0.01] \
        [expr {[dict get $fit phase_rms] < 0.05}]
} -result {ok ok ok 1}

# Real poles far above the band trade frequency against q, so the
# frequency is held to 2 %.
test loop-real-poles {a pair of real poles gives a q under one half} -body {
    set fit [fit::loop [loop_rows 1e6 20e6 150e6 0.3]]
    list [near 150e6 [dict get $fit pair_frequency] 0.02] \
        [near 0.3 [dict get $fit pair_q] 0.02]
} -result {ok ok}

test loop-pair-at-twice {a pair at twice the frequency is told apart} -body {
    set low [fit::loop [loop_rows 1e6 25e6 80e6 0.7]]
    set high [fit::loop [loop_rows 1e6 25e6 160e6 0.7]]
    list [near 80e6 [dict get $low pair_frequency] 0.01] \
        [near 160e6 [dict get $high pair_frequency] 0.01]
} -result {ok ok}

test loop-no-crossing {a loop that never falls through 0 dB fails} -body {
    fit::loop [lmap row [loop_rows 1e6 25e6 100e6 0.7] {lreplace $row 1 1 60.0}]
} -returnCodes error -match glob -result {*never falls through 0 dB*}

test loop-starts-late {a sweep that starts above the dominant pole fails} -body {
    fit::loop [lrange [loop_rows 1e6 25e6 100e6 0.7] 80 end]
} -returnCodes error -match glob -result {*does not start below the dominant pole*}

test loop-cut-short {a loop file with a short last line fails} -body {
    fit::read_rows [file join $cases loop_cut_short.txt] 4
} -returnCodes error -match glob -result {*line 3: expected 4 numbers*}

test loop-missing {a missing loop file fails} -body {
    fit::read_rows [file join $cases no_such_loop.txt] 4
} -returnCodes error -match glob -result {*cannot read file*}

# EDGES

# Piecewise linear edge: 0.1 V to 0.5 V at one rate, back at another
proc trapezoid {first_rate second_rate} {
    set pairs {}
    set t_rise [expr {0.4 / $first_rate}]
    set t_fall [expr {0.4 / $second_rate}]
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 0.5e-9}]
        if {$t < 100e-9} {
            set v 0.1
        } elseif {$t < 100e-9 + $t_rise} {
            set v [expr {0.1 + $first_rate * ($t - 100e-9)}]
        } elseif {$t < 600e-9} {
            set v 0.5
        } elseif {$t < 600e-9 + $t_fall} {
            set v [expr {0.5 - $second_rate * ($t - 600e-9)}]
        } else {
            set v 0.1
        }
        lappend pairs [list $t $v]
    }
    return $pairs
}

test edge-rise-then-fall {a fast rise and a slow fall keep their rates and signs} -body {
    set pairs [trapezoid 20e6 10e6]
    list [near 20e6 [fit::edge_rate $pairs 100e-9 600e-9] 0.01] \
        [near -10e6 [fit::edge_rate $pairs 600e-9 1e-6] 0.01]
} -result {ok ok}

test edge-other-order {a slow rise and a fast fall keep their rates and signs} -body {
    set pairs [trapezoid 10e6 20e6]
    list [near 10e6 [fit::edge_rate $pairs 100e-9 600e-9] 0.01] \
        [near -20e6 [fit::edge_rate $pairs 600e-9 1e-6] 0.01]
} -result {ok ok}

test edge-flat {a window with no step fails} -body {
    fit::edge_rate [trapezoid 20e6 10e6] 300e-9 550e-9
} -returnCodes error -match glob -result {*moves only*}

# LADDER

proc two_poles {tau} {
    set pairs {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 0.05e-9}]
        set x [expr {$t > 10e-9 ? ($t - 10e-9) / $tau : 0}]
        lappend pairs [list $t [expr {0.1 + 0.4 * (1 - (1 + $x) * exp(-$x))}]]
    }
    return $pairs
}

test ladder-two-poles {two equal poles of 3 ns come back} -body {
    near 3e-9 [fit::ladder_tau [two_poles 3e-9] 10e-9 200e-9] 0.01
} -result ok

test ladder-six-ns {twice the time constant comes back twice as large} -body {
    near 6e-9 [fit::ladder_tau [two_poles 6e-9] 10e-9 200e-9] 0.01
} -result ok

# STATIC TRANSFER

test static-gain-offset {gain error and offset of a known line} -body {
    set lsb [expr {0.4 / 256}]
    set fit [fit::static 0.1015 [expr {0.1015 + 255 * $lsb * 1.002}] 0.5 0.1]
    list [near 0.002 [dict get $fit gain_error] 1e-6] [near 0.0015 [dict get $fit offset] 1e-6]
} -result {ok ok}

test static-falling {a transfer that falls fails} -body {
    fit::static 0.5 0.1 0.5 0.1
} -returnCodes error -match glob -result {*does not rise*}

# COMMAND

test bench-outside-signoff {the model bench fails when signoff has not set its folders} -body {
    set saved [array get ::env]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {exec [info nameofexecutable] [file join $root model bench.tcl] 2>@1} output]
    array set ::env $saved
    list $status [string match {*SIGNOFF_DIR is not set*} $output]
} -result {1 1}

cleanupTests
