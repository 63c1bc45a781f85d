package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root meas measure.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc figure {name figures} {
    return [dict get $figures $name]
}

proc near {expected actual tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "$actual is not within $tolerance of $expected"
}

proc linearity_of {name} {
    return [measure::linearity [measure::read_pairs [case $name]]]
}

# Run a script from the project root and return its exit status and output
proc run {script args} {
    set status [catch {
        exec -ignorestderr [info nameofexecutable] \
            [file join $::root meas $script] {*}$args 2>@1
    } output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return [list $code $output]
    }
    return [list 0 $output]
}

# The same with SIGNOFF_RANGE set as signoff sets it
proc run_at_range {range script args} {
    set ::env(SIGNOFF_RANGE) $range
    try {
        return [run $script {*}$args]
    } finally {
        unset ::env(SIGNOFF_RANGE)
    }
}

set lsb 1.5625e-3

# SYNTHETIC WAVEFORMS

proc ramp_pairs {{offset 0.0}} {
    set pairs {}
    for {set k 0} {$k < 256} {incr k} {
        lappend pairs [list $k [expr {0.1 + $k * $::lsb + $offset}]]
    }
    return $pairs
}

# Piecewise linear, so linear interpolation gives the crossing exactly
proc pwl {points step} {
    set pairs {}
    for {set i 0} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $points $i] t0 v0
        lassign [lindex $points [expr {$i + 1}]] t1 v1
        for {set t $t0} {$t < $t1 - $step / 2} {set t [expr {$t + $step}]} {
            lappend pairs [list $t [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]]
        }
    }
    lappend pairs [lindex $points end]
    return $pairs
}

# READER

test read-1.1 {wrdata pairs are read as doubles} -body {
    set pairs [measure::read_pairs [case bow.txt]]
    list [llength $pairs] [lindex $pairs 0] [lindex $pairs 255 0]
} -result {256 {0.0 0.1} 255.0}

test read-1.2 {blank lines and carriage returns are skipped} -body {
    measure::read_pairs [case blank_lines.txt]
} -result {{0.0 0.100012345} {1.0 0.1015745}}

test read-2.1 {missing file} -body {
    measure::read_pairs [case no_such_file.txt]
} -returnCodes error -match glob -result {*no_such_file.txt: cannot read file:*}

test read-2.2 {empty file} -body {
    measure::read_pairs [case empty.txt]
} -returnCodes error -match glob -result {*empty.txt: no data}

test read-2.3 {file of blank lines only} -body {
    measure::read_pairs [case blank_only.txt]
} -returnCodes error -match glob -result {*blank_only.txt: no data}

test read-2.4 {word in place of a number} -body {
    measure::read_pairs [case garbled_word.txt]
} -returnCodes error -match glob -result {*garbled_word.txt: line 3: not a finite number: abc}

test read-2.5 {three columns} -body {
    measure::read_pairs [case garbled_three.txt]
} -returnCodes error -match glob -result {*garbled_three.txt: line 2: expected two numbers, found 3 fields*}

test read-2.6 {nan is refused} -body {
    measure::read_pairs [case not_a_number.txt]
} -returnCodes error -match glob -result {*not_a_number.txt: line 2: not a finite number: nan}

test read-2.7 {hexadecimal is refused} -body {
    measure::read_pairs [case hex_number.txt]
} -returnCodes error -match glob -result {*hex_number.txt: line 2: not a finite number: 0x10}

test read-2.8 {decreasing x} -body {
    measure::read_pairs [case decreasing.txt]
} -returnCodes error -match glob -result {*decreasing.txt: line 3: x does not increase*}

test read-2.9 {repeated x} -body {
    measure::read_pairs [case repeated.txt]
} -returnCodes error -match glob -result {*repeated.txt: line 3: x does not increase*}

test read-2.10 {too few points for the measurement} -body {
    measure::read_pairs [case short_ramp.txt] 256
} -returnCodes error -match glob -result {*short_ramp.txt: line 255: too few points (255, at least 256 needed)}

# LINEARITY

test linearity-1.1 {bow of 0.75 LSB at mid-scale} -body {
    near 0.75 [figure inl_lsb [linearity_of bow.txt]] 1e-6
} -result ok

test linearity-1.2 {bow gives its DNL at the end codes} -body {
    near [expr {254 * 0.75 / (127 * 128)}] [figure dnl_lsb [linearity_of bow.txt]] 1e-6
} -result ok

test linearity-1.3 {bow offset at code 128} -body {
    near [expr {0.75 * $lsb * 1e3}] [figure offset_mv [linearity_of bow.txt]] 1e-6
} -result ok

test linearity-1.4 {INL profile keeps the sign of each code} -body {
    set volts {}
    foreach pair [measure::read_pairs [case inl_bumps.txt]] {
        lappend volts [lindex $pair 1]
    }
    set profile [measure::inl_profile $volts]
    list [llength $profile] [near 0.4 [lindex $profile 50] 1e-6] \
        [near -0.7 [lindex $profile 200] 1e-6] [near 0.0 [lindex $profile 0] 1e-9]
} -result {256 ok ok ok}

test linearity-2.1 {worst INL is the later negative bump} -body {
    near 0.7 [figure inl_lsb [linearity_of inl_bumps.txt]] 1e-6
} -result ok

test linearity-2.2 {worst INL is the earlier positive bump} -body {
    near 0.7 [figure inl_lsb [linearity_of inl_bumps_mirror.txt]] 1e-6
} -result ok

test linearity-2.3 {worst DNL is the later negative step} -body {
    near 0.7 [figure dnl_lsb [linearity_of dnl_steps.txt]] 1e-6
} -result ok

test linearity-2.4 {worst DNL is the later positive step} -body {
    near 0.7 [figure dnl_lsb [linearity_of dnl_steps_mirror.txt]] 1e-6
} -result ok

test linearity-2.5 {INL of a staircase is its highest level} -body {
    list [near 0.7 [figure inl_lsb [linearity_of dnl_steps.txt]] 1e-6] \
        [near 0.7 [figure inl_lsb [linearity_of dnl_steps_mirror.txt]] 1e-6]
} -result {ok ok}

test linearity-2.6 {figures are magnitudes} -body {
    set figures [linearity_of inl_bumps.txt]
    expr {[figure inl_lsb $figures] > 0 && [figure dnl_lsb $figures] > 0}
} -result 1

test linearity-3.1 {positive offset} -body {
    near 2.0 [figure offset_mv [linearity_of offset_plus.txt]] 1e-6
} -result ok

test linearity-3.2 {negative offset} -body {
    near -2.0 [figure offset_mv [linearity_of offset_minus.txt]] 1e-6
} -result ok

test linearity-3.3 {offset leaves INL and DNL at zero} -body {
    set figures [linearity_of offset_minus.txt]
    list [near 0 [figure inl_lsb $figures] 1e-9] [near 0 [figure dnl_lsb $figures] 1e-9]
} -result {ok ok}

test linearity-4.1 {255 codes} -body {
    linearity_of short_ramp.txt
} -returnCodes error -match glob -result {linearity: expected 256 codes, found 255}

test linearity-4.2 {257 codes} -body {
    measure::linearity [concat [ramp_pairs] {{256 0.5}}]
} -returnCodes error -match glob -result {linearity: expected 256 codes, found 257}

test linearity-4.3 {code that does not round to its index} -body {
    linearity_of wrong_code.txt
} -returnCodes error -match glob -result {linearity: point 100 has code 100.7, expected 100}

test linearity-4.4 {codes within rounding are accepted} -body {
    set pairs [ramp_pairs]
    lset pairs 100 0 100.2
    near 0 [figure inl_lsb [measure::linearity $pairs]] 1e-9
} -result ok

test linearity-4.5 {output that falls with code} -body {
    set pairs [lreverse [lmap pair [ramp_pairs] {lindex $pair 1}]]
    set index -1
    measure::linearity [lmap v $pairs {list [incr index] $v}]
} -returnCodes error -match glob -result {linearity: output at the top code*}

# SETTLING

set step [measure::read_pairs [case step.txt]]

test settling-1.1 {rising exponential, tau 10 ns} -body {
    near [expr {10 * log(255)}] [measure::settling $step 100e-9 400e-9] 0.1
} -result ok

test settling-1.2 {falling exponential, tau 15 ns} -body {
    near [expr {15 * log(255)}] [measure::settling $step 400e-9 700e-9] 0.1
} -result ok

test settling-2.1 {overshoot leaves the band from above} -body {
    # Final 0.5 V, peak 4 LSB above at 20 ns, back at 50 ns
    set top [expr {0.5 + 4 * $lsb}]
    set pairs [pwl [list {0 0.1} {10e-9 0.1} [list 30e-9 $top] {60e-9 0.5} {200e-9 0.5}] 1e-9]
    near [expr {30 + 30 * 3.0 / 4 - 10}] [measure::settling $pairs 10e-9 200e-9] 1e-6
} -result ok

test settling-2.2 {undershoot leaves the band from below} -body {
    set bottom [expr {0.1 - 4 * $lsb}]
    set pairs [pwl [list {0 0.5} {10e-9 0.5} [list 30e-9 $bottom] {60e-9 0.1} {200e-9 0.1}] 1e-9]
    near [expr {30 + 30 * 3.0 / 4 - 10}] [measure::settling $pairs 10e-9 200e-9] 1e-6
} -result ok

test settling-2.3 {step smaller than the band settles at once} -body {
    set pairs {}
    for {set i 0} {$i <= 100} {incr i} {
        set v [expr {$i < 20 ? 0.3 : 0.3 + 0.5 * $lsb}]
        lappend pairs [list [expr {$i * 1e-9}] $v]
    }
    measure::settling $pairs 10e-9 100e-9
} -result 0.0

test settling-2.4 {final value is the last sample up to the window end} -body {
    # A later second step must not move the reference of the first window
    set pairs [pwl {{0 0.1} {10e-9 0.1} {20e-9 0.4} {100e-9 0.4} {110e-9 0.1} {200e-9 0.1}} 1e-9]
    set crossing [expr {10 * (0.3 - $lsb) / 0.3}]
    near $crossing [measure::settling $pairs 10e-9 100e-9] 1e-6
} -result ok

test settling-3.1 {window that never settles} -body {
    set pairs [pwl {{0 0.1} {10e-9 0.1} {100e-9 0.4}} 1e-9]
    measure::settling $pairs 10e-9 100e-9
} -returnCodes error -match glob -result {settling: output still outside the 1 LSB band*too short to settle}

test settling-3.2 {fewer than 10 samples in the window} -body {
    measure::settling {{0 0.1} {1e-9 0.2} {2e-9 0.3} {3e-9 0.4} {4e-9 0.4}} 0 4e-9
} -returnCodes error -match glob -result {settling: only 5 samples in the window*}

test settling-3.3 {window end before the step} -body {
    measure::settling $step 400e-9 100e-9
} -returnCodes error -match glob -result {settling: window end*is not after the step*}

# CARRY GLITCH

proc carry_of {name} {
    return [measure::carry [measure::read_pairs [case $name]] 100e-9 500e-9 900e-9]
}

test carry-1.1 {triangle of 10 LSB below code 127 on the falling step} -body {
    set figures [carry_of carry_triangle.txt]
    list [near 10 [figure glitch_lsb $figures] 1e-6] \
        [near [expr {20 * $lsb * 1e3}] [figure impulse_pvs $figures] 1e-6]
} -result {ok ok}

test carry-1.2 {clean steps give zero} -body {
    set figures [carry_of carry_clean.txt]
    list [near 0 [figure glitch_lsb $figures] 1e-9] [near 0 [figure impulse_pvs $figures] 1e-9]
} -result {ok ok}

test carry-1.3 {worst is the rising step, above code 128} -body {
    set figures [carry_of carry_above_first.txt]
    list [near 6 [figure glitch_lsb $figures] 1e-6] \
        [near [expr {12 * $lsb * 1e3}] [figure impulse_pvs $figures] 1e-6]
} -result {ok ok}

test carry-1.4 {worst is the falling step, below code 127} -body {
    set figures [carry_of carry_below_second.txt]
    list [near 6 [figure glitch_lsb $figures] 1e-6] \
        [near [expr {12 * $lsb * 1e3}] [figure impulse_pvs $figures] 1e-6]
} -result {ok ok}

test carry-1.5 {excursion inside the step is not counted} -body {
    # Output moves between the codes in two stages and never leaves their range
    set low [expr {0.3 - $lsb}]
    set pairs [pwl [list [list 0 $low] [list 10e-9 $low] [list 12e-9 [expr {0.3 - 0.5 * $lsb}]] \
        {20e-9 0.3} {50e-9 0.3} [list 60e-9 $low] [list 100e-9 $low]] 0.5e-9]
    figure glitch_lsb [measure::carry $pairs 10e-9 50e-9 100e-9]
} -result 0.0

test carry-1.6 {glitch that crosses the range edge between samples} -body {
    # Range 0.3 V to 2 LSB above; from 1 LSB inside to 3 LSB below and back
    # to the top, so 0.75 ns and 0.6 ns of the two segments lie below
    set top [expr {0.3 + 2 * $lsb}]
    set pairs [pwl [list {0 0.3} {10e-9 0.3} [list 20e-9 [expr {0.3 + $lsb}]] \
        [list 21e-9 [expr {0.3 - 3 * $lsb}]] [list 22e-9 $top] [list 100e-9 $top]] 1e-9]
    set figures [measure::carry $pairs 10e-9 50e-9 100e-9]
    list [near 3 [figure glitch_lsb $figures] 1e-6] \
        [near [expr {1.5 * (0.75 + 0.6) * $lsb * 1e3}] [figure impulse_pvs $figures] 1e-9]
} -result {ok ok}

test carry-2.1 {missing file} -body {
    carry_of no_such_file.txt
} -returnCodes error -match glob -result {*no_such_file.txt: cannot read file:*}

test carry-2.2 {garbled file} -body {
    carry_of garbled_word.txt
} -returnCodes error -match glob -result {*garbled_word.txt: line 3: not a finite number: abc}

test carry-2.3 {window with too few samples} -body {
    measure::carry [measure::read_pairs [case carry_clean.txt]] 100e-9 101e-9 900e-9
} -returnCodes error -match glob -result {carry: only * samples in the window*}

test carry-2.4 {times out of order} -body {
    measure::carry [measure::read_pairs [case carry_clean.txt]] 500e-9 100e-9 900e-9
} -returnCodes error -match glob -result {carry: times must satisfy*}

test carry-2.5 {step before the first sample} -body {
    measure::carry {{1e-9 0.3} {2e-9 0.3}} 0 5e-9 10e-9
} -returnCodes error -match glob -result {carry: no sample at or before the step*}

# OVERSHOOT

set ringing [measure::read_pairs [case ringing.txt]]

test overshoot-1.1 {rising step 3 LSB above its final value} -body {
    near 3.0 [measure::overshoot $ringing 100e-9 400e-9] 1e-6
} -result ok

test overshoot-1.2 {falling step 5 LSB below its final value} -body {
    near 5.0 [measure::overshoot $ringing 400e-9 700e-9] 1e-6
} -result ok

test overshoot-1.3 {exponential steps do not overshoot} -body {
    list [measure::overshoot $step 100e-9 400e-9] [measure::overshoot $step 400e-9 700e-9]
} -result {0.0 0.0}

test overshoot-1.4 {a dip back towards the start is not overshoot} -body {
    set pairs [pwl {{0 0.1} {10e-9 0.1} {20e-9 0.4} {30e-9 0.39} {40e-9 0.4} {100e-9 0.4}} 1e-9]
    measure::overshoot $pairs 10e-9 100e-9
} -result 0.0

test overshoot-2.1 {window end before the step} -body {
    measure::overshoot $ringing 400e-9 100e-9
} -returnCodes error -match glob -result {settling: window end*is not after the step*}

# FUNCTION ERROR

test function-1.1 {worst interpolated error over the sequence} -body {
    set pairs [measure::read_pairs [case function.txt]]
    set samples [measure::read_pairs [case sequence.txt]]
    near 1.25 [measure::function_error $pairs $samples] 1e-6
} -result ok

test function-1.2 {ideal output gives zero error} -body {
    set pairs {}
    foreach {t code} {0 0 1e-6 0 1.001e-6 255 2e-6 255} {
        lappend pairs [list $t [measure::ideal $code]]
    }
    near 0 [measure::function_error $pairs {{0.5e-6 0} {1.5e-6 255}}] 1e-9
} -result ok

test function-2.1 {sample time beyond the data} -body {
    measure::function_error {{0 0.1} {1e-6 0.1}} {{2e-6 0}}
} -returnCodes error -match glob -result {sample time 2e-6 s is outside the data*}

test function-2.2 {sample time before the data} -body {
    measure::function_error {{1e-6 0.1} {2e-6 0.1}} {{0.5e-6 0}}
} -returnCodes error -match glob -result {sample time 0.5e-6 s is outside the data*}

test function-2.3 {code out of range} -body {
    measure::function_error {{0 0.1} {1e-6 0.1}} {{0.5e-6 256}}
} -returnCodes error -match glob -result {function_error: code 256 at 0.5e-6 s is not an integer*}

# OUTPUT RANGE
# Each test leaves the measurement at RANGE = 0, where the others expect it.

set step_wide [measure::read_pairs [case step_wide.txt]]

test range-1.1 {LSB and ideal transfer at each range} -body {
    measure::set_range 0
    set narrow [list $measure::lsb [measure::ideal 0] [measure::ideal 255]]
    measure::set_range 1
    set wide [list $measure::lsb [measure::ideal 0] [measure::ideal 255]]
    list $narrow $wide
} -cleanup {
    measure::set_range 0
} -result {{0.0015625 0.1 0.4984375} {0.003125 0.1 0.896875}}

test range-1.2 {full-scale steps of RANGE = 1 settle to 3.125 mV} -body {
    measure::set_range 1
    list [near [expr {10 * log(255)}] [measure::settling $step_wide 100e-9 400e-9] 0.1] \
        [near [expr {15 * log(255)}] [measure::settling $step_wide 400e-9 700e-9] 0.1]
} -cleanup {
    measure::set_range 0
} -result {ok ok}

test range-1.3 {the same steps to 1.5625 mV take tau ln 2 longer} -body {
    list [near [expr {10 * log(510)}] [measure::settling $step_wide 100e-9 400e-9] 0.1] \
        [near [expr {15 * log(510)}] [measure::settling $step_wide 400e-9 700e-9] 0.1]
} -result {ok ok}

test range-1.4 {offset of RANGE = 1 is taken from 0.5 V at mid-scale} -body {
    measure::set_range 1
    set figures [linearity_of offset_wide.txt]
    list [near 2.0 [figure offset_mv $figures] 1e-6] [near 0 [figure inl_lsb $figures] 1e-9]
} -cleanup {
    measure::set_range 0
} -result {ok ok}

test range-1.6 {gain error of the end codes against the LSB of each range} -body {
    measure::set_range 1
    set wide [figure gain_error_pct [linearity_of gain_wide.txt]]
    measure::set_range 0
    set narrow [figure gain_error_pct [linearity_of gain_wide.txt]]
    measure::set_range 1
    set again [figure gain_error_pct [linearity_of gain_wide.txt]]
    list [near 1.0 $wide 1e-6] [near 102.0 $narrow 1e-6] [near 1.0 $again 1e-6] \
        [near 0 [figure gain_error_pct [linearity_of offset_wide.txt]] 1e-6]
} -cleanup {
    measure::set_range 0
} -result {ok ok ok ok}

test range-1.5 {carry glitch and function error in LSB of RANGE = 1} -body {
    measure::set_range 1
    set glitch [figure glitch_lsb [carry_of carry_triangle.txt]]
    set pairs [list [list 0 0.1] [list 1e-6 [expr {0.1 + 255 * 2 * $lsb + 3e-3}]]]
    list [near 5 $glitch 1e-6] [near 0.96 [measure::function_error $pairs {{1e-6 255}}] 1e-6]
} -cleanup {
    measure::set_range 0
} -result {ok ok}

test range-2.1 {RANGE = 1, then RANGE = 0} -body {
    measure::set_range 1
    set wide [measure::settling $step_wide 100e-9 400e-9]
    measure::set_range 0
    set narrow [measure::settling $step_wide 100e-9 400e-9]
    list [near [expr {10 * log(255)}] $wide 0.1] [near [expr {10 * log(510)}] $narrow 0.1] \
        [near 2.0 [figure offset_mv [linearity_of offset_plus.txt]] 1e-6]
} -cleanup {
    measure::set_range 0
} -result {ok ok ok}

test range-2.2 {RANGE = 0, then RANGE = 1} -body {
    measure::set_range 0
    set narrow [measure::settling $step_wide 100e-9 400e-9]
    measure::set_range 1
    set wide [measure::settling $step_wide 100e-9 400e-9]
    list [near [expr {10 * log(510)}] $narrow 0.1] [near [expr {10 * log(255)}] $wide 0.1] \
        [near 2.0 [figure offset_mv [linearity_of offset_wide.txt]] 1e-6]
} -cleanup {
    measure::set_range 0
} -result {ok ok ok}

test range-3.1 {values other than 0 or 1 are refused and change nothing} -body {
    measure::set_range 1
    set refused {}
    foreach value {2 0.5 -1 1.0x {} nan 0x1 one { 1}} {
        if {[catch {measure::set_range $value}]} {
            lappend refused $value
        }
    }
    list [llength $refused] $measure::lsb $measure::range
} -cleanup {
    measure::set_range 0
} -result {9 0.003125 1}

test range-3.2 {0 and 1 as signoff writes them, or as integers} -body {
    lmap value {0 1 0.0 1.0 1e0} {measure::set_range $value}
} -cleanup {
    measure::set_range 0
} -result {0 1 0 1 1}

test range-4.1 {settle script at the range that signoff gives} -body {
    lassign [run_at_range 1.0 settle.tcl [case step_wide.txt] 100e-9 400e-9 700e-9] status output
    regexp {^up_ns = (\S+)\ndown_ns = (\S+)\n} $output -> up down
    list $status [near [expr {10 * log(255)}] $up 0.1] [near [expr {15 * log(255)}] $down 0.1]
} -result {0 ok ok}

test range-4.2 {settle script without a range is at RANGE = 0} -body {
    lassign [run settle.tcl [case step_wide.txt] 100e-9 400e-9 700e-9] status output
    regexp {^up_ns = (\S+)\ndown_ns = (\S+)\n} $output -> up down
    list $status [near [expr {10 * log(510)}] $up 0.1] [near [expr {15 * log(510)}] $down 0.1]
} -result {0 ok ok}

test range-4.3 {linearity script at RANGE = 1 and RANGE = 0} -body {
    set wide [run_at_range 1.0 linearity.tcl [case offset_wide.txt]]
    set narrow [run_at_range 0.0 linearity.tcl [case offset_wide.txt]]
    list [lindex $wide 0] [lindex [split [lindex $wide 1] \n] end] \
        [lindex $narrow 0] [lindex [split [lindex $narrow 1] \n] end]
} -result {0 {offset_mv = 2} 0 {offset_mv = 202}}

test range-4.4 {garbled SIGNOFF_RANGE fails every script} -body {
    set results {}
    foreach {script arguments} [list \
            settle.tcl [list [case step_wide.txt] 100e-9 400e-9 700e-9] \
            linearity.tcl [list [case offset_wide.txt]] \
            carry.tcl [list [case carry_clean.txt] 100e-9 500e-9 900e-9] \
            function.tcl [list [case function.txt] [case sequence.txt]]] {
        lassign [run_at_range 1.5 $script {*}$arguments] status output
        lappend results $status [string match {*SIGNOFF_RANGE: range: expected 0 or 1, found "1.5"*} $output]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

# The function case holds RANGE = 0's levels, so at RANGE = 1 its code 255
# sits 0.4 V below the ideal output, 128.125 LSB with its own 1.25 LSB error.
test range-4.5 {carry and function scripts at RANGE = 1} -body {
    lassign [run_at_range 1.0 carry.tcl [case carry_triangle.txt] 100e-9 500e-9 900e-9] status output
    regexp {^glitch_lsb = (\S+)\n} $output -> glitch
    list $status [near 5 $glitch 1e-4] [run_at_range 1.0 function.tcl [case function.txt] [case sequence.txt]]
} -result {0 ok {0 {error_lsb = 128.125}}}

# SCRIPTS

test script-1.1 {linearity script on a missing file} -body {
    set status [catch {exec tclsh [file join $root meas linearity.tcl] missing.txt} output]
    list $status [string match {*missing.txt: cannot read file*} $output]
} -result {1 1}

test script-1.2 {linearity script prints exactly its figures} -body {
    lassign [run linearity.tcl [case offset_minus.txt]] status output
    list $status [regexp -all -line {^[a-z_]+ = [-+0-9.eE]+$} $output] \
        [llength [split $output \n]] [lindex [split $output \n] end]
} -result {0 4 4 {offset_mv = -2}}

test script-1.3 {settle script prints rising and falling times} -body {
    lassign [run settle.tcl [case step.txt] 100e-9 400e-9 700e-9] status output
    regexp {^up_ns = (\S+)\ndown_ns = (\S+)\n} $output -> up down
    list $status [near [expr {10 * log(255)}] $up 0.1] [near [expr {15 * log(255)}] $down 0.1] \
        [regexp {overshoot_lsb = 0$} $output]
} -result {0 ok ok 1}

test script-1.4 {settle script fails on a window that never settles} -body {
    lassign [run settle.tcl [case step.txt] 100e-9 400e-9 420e-9] status output
    list $status [string match {*too short to settle*} $output]
} -result {1 1}

test script-1.8 {settle script gives the worse overshoot, rising worse} -body {
    lassign [run settle.tcl [case ringing_mirror.txt] 100e-9 400e-9 700e-9] status output
    regexp {overshoot_up_lsb = (\S+)\novershoot_down_lsb = (\S+)\novershoot_lsb = (\S+)$} $output -> up down worst
    list $status [near 5.0 $up 1e-4] [near 3.0 $down 1e-4] [near 5.0 $worst 1e-4]
} -result {0 ok ok ok}

test script-1.9 {settle script gives the worse overshoot, falling worse} -body {
    lassign [run settle.tcl [case ringing.txt] 100e-9 400e-9 700e-9] status output
    regexp {overshoot_up_lsb = (\S+)\novershoot_down_lsb = (\S+)\novershoot_lsb = (\S+)$} $output -> up down worst
    list $status [near 3.0 $up 1e-4] [near 5.0 $down 1e-4] [near 5.0 $worst 1e-4]
} -result {0 ok ok ok}

test script-1.10 {settle script fails on a garbled file} -body {
    lassign [run settle.tcl [case garbled_word.txt] 0 0.5 1.0] status output
    list $status [string match {*garbled_word.txt: line 3: not a finite number: abc*} $output]
} -result {1 1}

test script-1.5 {function script} -body {
    run function.tcl [case function.txt] [case sequence.txt]
} -result {0 {error_lsb = 1.25}}

test script-1.6 {function script names the sequence file on a bad sample} -body {
    lassign [run function.tcl [case step.txt] [case sequence.txt]] status output
    list $status [string match {*sequence.txt: sample time * is outside the data*} $output]
} -result {1 1}

test script-1.8 {carry script prints exactly its two figures} -body {
    lassign [run carry.tcl [case carry_triangle.txt] 100e-9 500e-9 900e-9] status output
    regexp {^glitch_lsb = (\S+)\nimpulse_pvs = (\S+)$} $output -> glitch impulse
    list $status [near 10 $glitch 1e-4] [near 31.25 $impulse 1e-3]
} -result {0 ok ok}

test script-1.9 {carry script fails on a missing file} -body {
    lassign [run carry.tcl missing.txt 100e-9 500e-9 900e-9] status output
    list $status [string match {*missing.txt: cannot read file*} $output]
} -result {1 1}

test script-1.10 {carry script refuses a time that is not a number} -body {
    lassign [run carry.tcl [case carry_clean.txt] 100e-9 abc 900e-9] status output
    list $status [string match {*time is not a number: abc*} $output]
} -result {1 1}

test script-1.7 {wrong argument count} -body {
    lindex [run settle.tcl [case step.txt] 100e-9] 0
} -result 1

cleanupTests
