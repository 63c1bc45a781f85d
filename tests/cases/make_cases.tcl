set directory [file dirname [file normalize [info script]]]
if {$argc > 0} {
    set directory [lindex $argv 0]
}
set lsb 1.5625e-3

proc ideal {code} {
    return [expr {0.1 + $code * $::lsb}]
}

# Full precision, so the 1e-6 LSB checks are not limited by the file
proc write_pairs {name pairs} {
    set channel [open [file join $::directory $name] w]
    foreach pair $pairs {
        puts $channel [format " %.15e  %.15e" {*}$pair]
    }
    close $channel
}

proc write_text {name text} {
    set channel [open [file join $::directory $name] w]
    puts -nonewline $channel $text
    close $channel
}

# Ramp with per-code errors in LSB, given as a dict of code and error
proc ramp {{errors {}} {offset 0.0}} {
    set pairs {}
    for {set k 0} {$k < 256} {incr k} {
        set error 0.0
        if {[dict exists $errors $k]} {
            set error [dict get $errors $k]
        }
        lappend pairs [list $k [expr {[ideal $k] + $error * $::lsb + $offset}]]
    }
    return $pairs
}

# LINEARITY

# Bow peaking at exactly 0.75 LSB at codes 127 and 128
set bow [expr {0.75 * $lsb / (127 * 128)}]
set pairs {}
for {set k 0} {$k < 256} {incr k} {
    lappend pairs [list $k [expr {[ideal $k] + $bow * $k * (255 - $k)}]]
}
write_pairs bow.txt $pairs

write_pairs inl_bumps.txt [ramp {50 0.4 200 -0.7}]
write_pairs inl_bumps_mirror.txt [ramp {50 0.7 200 -0.4}]

# Step errors of +0.4, +0.3 and -0.7 LSB at codes 60, 120 and 180
proc steps {sizes} {
    set level 0.0
    set errors {}
    for {set k 0} {$k < 256} {incr k} {
        if {[dict exists $sizes $k]} {
            set level [expr {$level + [dict get $sizes $k]}]
        }
        dict set errors $k $level
    }
    return [ramp $errors]
}
write_pairs dnl_steps.txt [steps {60 0.4 120 0.3 180 -0.7}]
write_pairs dnl_steps_mirror.txt [steps {60 -0.4 120 -0.3 180 0.7}]

write_pairs offset_plus.txt [ramp {} 2e-3]
write_pairs offset_minus.txt [ramp {} -2e-3]

# Ideal transfer of RANGE = 1 (3.125 mV a code) with the output 2 mV high
set pairs {}
for {set k 0} {$k < 256} {incr k} {
    lappend pairs [list $k [expr {0.1 + $k * 2 * $lsb + 2e-3}]]
}
write_pairs offset_wide.txt $pairs

# RANGE = 1 with the end codes 1 % too far apart
set pairs {}
for {set k 0} {$k < 256} {incr k} {
    lappend pairs [list $k [expr {0.1 + $k * 2 * $lsb * 1.01}]]
}
write_pairs gain_wide.txt $pairs

write_pairs short_ramp.txt [lrange [ramp] 0 254]

set pairs [ramp]
lset pairs 100 0 100.7
write_pairs wrong_code.txt $pairs

# SETTLING

# Rising step at 100 ns with tau 10 ns, falling step with tau 15 ns. A gain
# of 2 gives the steps of RANGE = 1, twice as tall from the same code-0 level.
proc full_scale_steps {times fall {gain 1}} {
    set amplitude [expr {255 * $::lsb * $gain}]
    set top [expr {[ideal 0] + $amplitude}]
    set pairs {}
    foreach t $times {
        if {$t < 100e-9} {
            set v [ideal 0]
        } elseif {$t < $fall} {
            set v [expr {$top - $amplitude * exp(-($t - 100e-9) / 10e-9)}]
        } else {
            set v [expr {[ideal 0] + $amplitude * exp(-($t - $fall) / 15e-9)}]
        }
        lappend pairs [list $t $v]
    }
    return $pairs
}
set times {}
for {set i 0} {$i <= 1400} {incr i} {
    lappend times [expr {$i * 0.5e-9}]
}
write_pairs step.txt [full_scale_steps $times 400e-9]
write_pairs step_wide.txt [full_scale_steps $times 400e-9 2]

# CARRY

# Code 127 until 100 ns, 128 until 500 ns, 127 until 900 ns, sampled every
# 0.5 ns. Each glitch is a triangle with its corners on the sample grid, so
# its area is exact: a peak of P LSB over a 4 ns base gives 2 P LSB ns.
proc carry {up down} {
    set pairs {}
    for {set i 0} {$i <= 1800} {incr i} {
        set t [expr {$i * 0.5e-9}]
        if {$t <= 100e-9 || $t > 500e-9} {
            set v [ideal 127]
        } else {
            set v [ideal 128]
        }
        foreach {start peak} [list 110e-9 $up 510e-9 $down] {
            set offset [expr {abs($t - ($start + 2e-9))}]
            if {$offset < 2e-9} {
                set v [expr {$v + $peak * $::lsb * (1 - $offset / 2e-9)}]
            }
        }
        lappend pairs [list $t $v]
    }
    return $pairs
}
write_pairs carry_clean.txt [carry 0 0]
write_pairs carry_triangle.txt [carry 0 -10]
write_pairs carry_above_first.txt [carry 6 -3]
write_pairs carry_below_second.txt [carry 3 -6]

# Ringing steps: the rising step at 100 ns overshoots by the first figure
# and the falling step at 400 ns undershoots by the second, in LSB
proc ringing {above below} {
    set top [expr {[ideal 255] + $above * $::lsb}]
    set bottom [expr {[ideal 0] - $below * $::lsb}]
    set points [list [list 0 [ideal 0]] [list 100e-9 [ideal 0]] [list 120e-9 $top] \
        [list 150e-9 [ideal 255]] [list 400e-9 [ideal 255]] [list 420e-9 $bottom] \
        [list 450e-9 [ideal 0]] [list 700e-9 [ideal 0]]]
    set pairs {}
    for {set i 0} {$i <= 1400} {incr i} {
        set t [expr {$i * 0.5e-9}]
        for {set k 0} {$k < [llength $points] - 1} {incr k} {
            lassign [lindex $points $k] t0 v0
            lassign [lindex $points [expr {$k + 1}]] t1 v1
            if {$t >= $t0 && $t <= $t1} {
                break
            }
        }
        lappend pairs [list $t [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]]
    }
    return $pairs
}
write_pairs ringing.txt [ringing 3.0 5.0]
write_pairs ringing_mirror.txt [ringing 5.0 3.0]

# FUNCTION

# Samples at 1, 2, 3 and 4 us fall midway between data points, where the
# interpolated errors are +0.5, -1.25, +0.3 and 0 LSB
set pairs {}
set sequence {}
foreach {time code before after} {
    1e-6 0 0.5 0.5
    2e-6 255 -2.5 0.0
    3e-6 128 0.0 0.6
    4e-6 37 0.0 0.0
} {
    lappend pairs [list [expr {$time - 50e-9}] [expr {[ideal $code] + $before * $lsb}]]
    lappend pairs [list [expr {$time + 50e-9}] [expr {[ideal $code] + $after * $lsb}]]
    lappend sequence [list $time $code]
}
write_pairs function.txt $pairs
write_text sequence.txt [join [lmap sample $sequence {format "%g %d" {*}$sample}] \n]\n

# MALFORMED INPUT

write_text empty.txt ""
write_text blank_only.txt "\n   \n\n"
write_text garbled_word.txt " 0.0 0.1\n 1.0 0.2\n 0.1 abc\n"
write_text garbled_three.txt " 0.0 0.1\n 1.0 0.2 0.3\n"
write_text not_a_number.txt " 0.0 0.1\n 1.0 nan\n"
write_text hex_number.txt " 0.0 0.1\n 0x10 0.2\n"
write_text decreasing.txt " 0.0 0.1\n 2.0 0.2\n 1.0 0.3\n"
write_text repeated.txt " 0.0 0.1\n 1.0 0.2\n 1.0 0.3\n"
write_text blank_lines.txt "\n 0.00000000e+00  1.00012345e-01\n\n\
    1.00000000e+00  1.01574500e-01\r\n\n"

# MALFORMED LOOP DATA
# The last line is cut short, as when a run stops while writing.
write_text loop_cut_short.txt " 1.0e-01  1.1e+02  1.0e-01 -2.0e-01\n 1.1e-01  1.1e+02  1.1e-01 -2.2e-01\n 1.2e-01  1.1e+02\n"

# SUPPLY DROP
# Node voltages as ngspice prints them from an operating point on a
# resistance extraction. The VDD net drops 4.2 mV to its worst piece and the
# VSS net rises 2.6 mV, with smaller drops elsewhere on both nets.
set pieces {
    xdac.xbuffer.vdd__label5xn2 1.9790000000e+00
    xdac.xbuffer.vdd__label5xt7 1.9758000000e+00
    xdac.xbuffer.vss__label6xt15 2.6000000000e-03
    xdac.xbuffer.vss__label6xn3 1.1000000000e-03
}
set others {
    b0 0.0000000000e+00
    vdd 1.9800000000e+00
    vout 1.0010000000e-01
    vss 0.0000000000e+00
    xdac.xbuffer.v1 5.8700000000e-01
}
proc nodes {name pairs} {
    write_text $name [join [lmap {node value} $pairs {format "%s = %s" $node $value}] \n]\n
}
proc reversed {pairs} {
    set result {}
    foreach {node value} $pairs {
        set result [linsert $result 0 $node $value]
    }
    return $result
}
nodes supply_nodes.txt [concat $others $pieces]
nodes supply_nodes_reversed.txt [concat [reversed $pieces] [reversed $others]]
nodes supply_nodes_no_pieces.txt $others
nodes supply_nodes_garbled.txt [concat $others {xdac.xbuffer.vdd__label5xn2 1.98e+0x}]

# PLOTS
# A settle run's output: full-scale steps at 100 and 600 ns with time
# constants of 10 and 15 ns, sampled every 0.5 ns for 200 ns after each step
# and every 50 ns elsewhere, and the settling times that its measurement
# prints, tau ln(255) to 1 LSB.
set times {}
foreach {start stop step} {0 100e-9 50e-9 100e-9 300e-9 0.5e-9 300e-9 600e-9 50e-9
        600e-9 800e-9 0.5e-9 800e-9 1.1e-6 50e-9} {
    set count [expr {round(($stop - $start) / $step)}]
    for {set i 0} {$i < $count} {incr i} {
        lappend times [expr {$start + $i * $step}]
    }
}
lappend times 1.1e-6
write_pairs plot_settle.txt [full_scale_steps $times 600e-9]
write_text plot_settle_figures.txt [format "up_ns = %.6g\ndown_ns = %.6g\n" \
    [expr {10 * log(255)}] [expr {15 * log(255)}]]

# A loop run's output: a gain of 80 dB with poles at 2 kHz and 40 MHz, 20
# points a decade from 1 kHz to 1 GHz, and the crossing that the loop bench
# prints, found by bisection on the magnitude.
proc loop_gain {f} {
    set magnitude [expr {1e4 / sqrt((1 + ($f / 2e3) ** 2) * (1 + ($f / 40e6) ** 2))}]
    set phase [expr {-(atan($f / 2e3) + atan($f / 40e6)) * 180 / acos(-1)}]
    return [list [expr {20 * log10($magnitude)}] $phase]
}
set lines {}
for {set i 0} {$i <= 120} {incr i} {
    set f [expr {1e3 * 10 ** ($i / 20.0)}]
    lappend lines [format " %.15e  %.15e  %.15e" $f {*}[loop_gain $f]]
}
write_text plot_loop.txt [join $lines \n]\n
set low 1e3
set high 1e9
for {set i 0} {$i < 60} {incr i} {
    set middle [expr {sqrt($low * $high)}]
    if {[lindex [loop_gain $middle] 0] > 0} {
        set low $middle
    } else {
        set high $middle
    }
}
write_text plot_loop_figures.txt [format "ugf_mhz = %.6g\npm_deg = %.6g\n" \
    [expr {$low / 1e6}] [expr {180 + [lindex [loop_gain $low] 1]}]]

# The same loop data stopped inside its 31st line
set cut [lrange [regexp -all -inline {\S+} [lindex $lines 30]] 0 1]
write_text plot_loop_cut_short.txt [join [lrange $lines 0 29] \n]\n[format " %s  %s\n" {*}$cut]
