package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts design_equations.tcl]

set pi [expr {acos(-1)}]

# A buffer whose figures are round numbers: gm1 / Cm1 = 2 pi 20 MHz,
# gm3 Cm1 / (Cm2 (CL + Cm1)) = 2 pi 100 MHz with CL = 20 pF
proc round_buffer {} {
    set cm1 3e-12
    dict create cload 20e-12 gm1 [expr {2 * $::pi * 20e6 * $cm1}] tail 60e-6 \
        gm2 1e-3 g2 20e-6 gm3 [expr {2 * $::pi * 100e6 * 0.5e-12 * 23e-12 / $cm1}] gmff 4e-3 \
        gm9 2e-3 gm10 1e-3 cm1 $cm1 cm2 0.5e-12 c1 0.5e-12 c2 0.4e-12 cx 0.1e-12 cy 0.5e-12 \
        mirror 1e-3 cd2 1e-12 cascode 1e-3 cfold 0.1e-12 gm12 1e-3 cmirror 0.1e-12
}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# CLOSED FORMS
test closed-gbw {gm1 / Cm1 comes out in hertz} -body {
    near [dict get [equations::closed [round_buffer]] gbw] 20e6 1e-9
} -result 1

test closed-wp2 {the first non-dominant pole is gm3 Cm1 / (Cm2 (CL + Cm1))} -body {
    near [dict get [equations::closed [round_buffer]] wp2] 100e6 1e-9
} -result 1

test closed-slew {slew rate and linear range from the tail} -body {
    set closed [equations::closed [round_buffer]]
    list [near [dict get $closed slew] 20e6 1e-9] [near [dict get $closed linear_range] [expr {60e-6 / (2 * $pi * 20e6 * 3e-12)}] 1e-9]
} -result {1 1}

test closed-zeros {the feedforward device splits the zeros, right above left} -body {
    set closed [equations::closed [round_buffer]]
    set right [dict get $closed rhp_zero]
    set left [dict get $closed lhp_zero]
    set plain [dict get $closed rhp_zero_without_ff]
    list [expr {$right > $plain}] [expr {$left < $plain}] [near [expr {$right * $left}] [expr {$plain * $plain}] 1e-9]
} -result {1 1 1}

# SETTLING
test settling-known {slewing, then one pole to 1 LSB} -body {
    # 0.2 V at 20 V/us is 10 ns; ln(0.2 V / 1.5625 mV) / (2 pi 10 MHz) is 77.2 ns
    near [equations::settling 20e6 0.2 10e6] [expr {5e-9 + 10e-9 + log(0.2 / 1.5625e-3) / (2 * $pi * 10e6)}] 1e-9
} -result 1

test settling-faster {a faster loop settles sooner, not later} -body {
    expr {[equations::settling 20e6 0.2 20e6] < [equations::settling 20e6 0.2 10e6]}
} -result 1

test edge-below-slew {the 20 to 80 % edge is slower than the slew rate} -body {
    set rate [equations::edge_rate 20e6 0.15]
    list [expr {$rate < 20e6}] [expr {$rate > 10e6}]
} -result {1 1}

# LOOP MODEL
test outer-crossing {the follower crosses 0 dB near gm1 / Cm1 with margin} -body {
    lassign [equations::summary [equations::crossings equations::outer [round_buffer] 1e6 2e9] first] ugf pm
    list [near $ugf 20e6 0.15] [expr {$pm > 45 && $pm < 90}]
} -result {1 1}

# RUN FOLDERS
test printed-missing-folder {a run folder that is not there fails} -body {
    equations::folder [file join $here cases] loop tt_cload_20p_code_128.0
} -returnCodes error -match glob -result {no run folder *}

test printed-garbled {a figure that is not a number fails} -setup {
    set folder [file join [temporaryDirectory] garbled_run]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel "ugf_mhz = fast"
    close $channel
} -body {
    equations::printed $folder ugf_mhz
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*prints no number for ugf_mhz}

test printed-command-log {a command bench's figures are read from command.log} -setup {
    set folder [file join [temporaryDirectory] command_run]
    file mkdir $folder
    set channel [open [file join $folder command.log] w]
    puts $channel "slew_up_edge_v_per_us = 17.5"
    close $channel
} -body {
    equations::printed $folder slew_up_edge_v_per_us
} -cleanup {
    file delete -force $folder
} -result 17.5

cleanupTests
