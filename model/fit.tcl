package require Tcl 8.6
package provide fit 1.0

source [file join [file dirname [file normalize [info script]]] .. meas measure.tcl]

namespace eval fit {
    variable pi 3.14159265358979323846

    # Phase fit band, in units of the unity-gain frequency. It reaches up
    # to where the loop's closed-loop peaking sits.
    variable band_low 0.25
    variable band_high 3.0

    # Grids of log10(pair_frequency / ugf) and log10(q)
    variable grid {frequency {-0.3 1.7} q {-1.0 1.0} coarse 0.02 fine 0.002}

    namespace export *
}

# READER

# Rows of wrdata output with a fixed count of columns
proc fit::read_rows {path columns {minimum 1}} {
    set text [measure::read_text $path]

    set rows {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $columns} {
            error "$path: line $lineno: expected $columns numbers, found\
                [llength $fields] fields: [string trim $line]"
        }
        set row {}
        foreach field $fields {
            if {![regexp $measure::number $field] || !(abs(double($field)) < 1e300)} {
                error "$path: line $lineno: not a finite number: $field"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    if {[llength $rows] < $minimum} {
        error "$path: [llength $rows] rows, at least $minimum needed"
    }
    return $rows
}

# STATIC TRANSFER

# Output at codes 0 and 255 against the ideal weights between the references
proc fit::static {vout_0 vout_255 vrefh vrefl} {
    set span [expr {$vrefh - $vrefl}]
    if {!($span > 0)} {
        error "static: reference span $span V is not positive"
    }
    set slope [expr {($vout_255 - $vout_0) / 255.0}]
    if {!($slope > 0)} {
        error "static: output does not rise from code 0 to 255"
    }
    return [dict create \
        gain_error [expr {$slope * 256 / $span - 1}] \
        offset [expr {$vout_0 - $vrefl}]]
}

# LOOP

# Loop gain A0 / ((1 + s / w1) (1 + s / (q w0) + s^2 / w0^2)). The pair
# holds the two non-dominant poles, real for q under 0.5 and complex above.
proc fit::pair_phase {frequency pair_frequency q} {
    variable pi
    set ratio [expr {$frequency / $pair_frequency}]
    return [expr {-atan2($ratio / $q, 1 - $ratio * $ratio) * 180 / $pi}]
}

proc fit::pair_gain {frequency pair_frequency q} {
    set ratio [expr {$frequency / $pair_frequency}]
    return [expr {1 / sqrt((1 - $ratio * $ratio) ** 2 + ($ratio / $q) ** 2)}]
}

# Dominant pole from the unity-gain frequency, so that the fitted
# amplifier crosses unity exactly where the loop does
proc fit::dominant {dc_gain ugf pair_frequency q} {
    set excess [expr {($dc_gain * [pair_gain $ugf $pair_frequency $q]) ** 2 - 1}]
    if {!($excess > 0)} {
        error "loop: the fitted pair leaves no gain at the unity-gain frequency"
    }
    set pole1 [expr {$ugf / sqrt($excess)}]
    return [list [expr {$dc_gain * $pole1}] $pole1]
}

proc fit::phase_cost {band dc_gain ugf pair_frequency q} {
    lassign [dominant $dc_gain $ugf $pair_frequency $q] gbw pole1
    set cost 0.0
    foreach point $band {
        lassign $point frequency measured
        set model [expr {-atan($frequency / $pole1) * 180 / $fit::pi
            + [pair_phase $frequency $pair_frequency $q]}]
        set cost [expr {$cost + ($model - $measured) ** 2}]
    }
    return $cost
}

# Best pair on a grid of log10(pair_frequency / ugf) and log10(q)
proc fit::search {band dc_gain ugf frequency_range q_range step} {
    lassign $frequency_range frequency_low frequency_high
    lassign $q_range q_low q_high
    set best {}
    for {set i 0} {$frequency_low + $i * $step <= $frequency_high + 1e-9} {incr i} {
        set frequency_exponent [expr {$frequency_low + $i * $step}]
        for {set j 0} {$q_low + $j * $step <= $q_high + 1e-9} {incr j} {
            set q_exponent [expr {$q_low + $j * $step}]
            set cost [phase_cost $band $dc_gain $ugf \
                [expr {$ugf * 10 ** $frequency_exponent}] [expr {10 ** $q_exponent}]]
            if {$best eq {} || $cost < [lindex $best 0]} {
                set best [list $cost $frequency_exponent $q_exponent]
            }
        }
    }
    return $best
}

# Rows of frequency, loop gain in dB, frequency again and phase in degrees,
# as wrdata writes two vectors
proc fit::loop {rows} {
    variable band_low
    variable band_high
    variable grid

    if {[llength $rows] < 20} {
        error "loop: [llength $rows] points, at least 20 needed"
    }
    lassign [lindex $rows 0] frequency gain_db - phase_first
    if {abs($phase_first) > 5} {
        error "loop: phase is $phase_first deg at $frequency Hz, so the sweep\
            does not start below the dominant pole"
    }
    set dc_gain [expr {10 ** ($gain_db / 20.0)}]

    # Unity-gain crossing
    set ugf {}
    for {set k 1} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows [expr {$k - 1}]] f0 g0 - p0
        lassign [lindex $rows $k] f1 g1 - p1
        if {$f1 <= $f0} {
            error "loop: frequency does not increase at $f1 Hz"
        }
        if {$g0 >= 0 && $g1 < 0} {
            set w [expr {$g0 / ($g0 - $g1)}]
            set ugf [expr {$f0 * ($f1 / $f0) ** $w}]
            set phase_ugf [expr {$p0 + $w * ($p1 - $p0)}]
            break
        }
    }
    if {$ugf eq {}} {
        error "loop: the loop gain never falls through 0 dB"
    }

    # Phase in the band
    set band {}
    foreach row $rows {
        set frequency [lindex $row 0]
        if {$frequency >= $band_low * $ugf && $frequency <= $band_high * $ugf} {
            lappend band [list $frequency [lindex $row 3]]
        }
    }
    if {[llength $band] < 5} {
        error "loop: only [llength $band] points between $band_low and\
            $band_high times the unity-gain frequency"
    }

    # Coarse grid, then a fine one around its best
    dict with grid {
        lassign [search $band $dc_gain $ugf $frequency $q $coarse] cost frequency_exponent q_exponent
        foreach {name exponent range} [list frequency $frequency_exponent $frequency \
                q $q_exponent $q] {
            lassign $range low high
            if {$exponent <= $low + 1e-9 || $exponent >= $high - 1e-9} {
                error "loop: the fitted pair's $name runs to the edge of its grid"
            }
        }
        set around [expr {2 * $coarse}]
        lassign [search $band $dc_gain $ugf \
            [list [expr {$frequency_exponent - $around}] [expr {$frequency_exponent + $around}]] \
            [list [expr {$q_exponent - $around}] [expr {$q_exponent + $around}]] \
            $fine] cost frequency_exponent q_exponent
    }

    set pair_frequency [expr {$ugf * 10 ** $frequency_exponent}]
    set pair_q [expr {10 ** $q_exponent}]
    lassign [dominant $dc_gain $ugf $pair_frequency $pair_q] gbw pole1
    return [dict create \
        dc_gain $dc_gain gbw $gbw pole1 $pole1 \
        pair_frequency $pair_frequency pair_q $pair_q \
        ugf $ugf phase_margin [expr {180 + $phase_ugf}] \
        phase_rms [expr {sqrt($cost / [llength $band])}]]
}

# EDGES

# Mean slope between 20 and 80 % of a step, in V/s, signed
proc fit::edge_rate {pairs t_step t_end} {
    set window [measure::window $pairs $t_step $t_end edge]
    set start [lindex $window 0 1]
    set final [lindex $window end 1]
    set swing [expr {$final - $start}]
    if {abs($swing) < 1e-3} {
        error "edge: the step from $t_step s moves only $swing V"
    }
    set times {}
    foreach share {0.2 0.8} {
        set level [expr {$start + $share * $swing}]
        set crossing {}
        for {set k 1} {$k < [llength $window]} {incr k} {
            lassign [lindex $window [expr {$k - 1}]] t0 v0
            lassign [lindex $window $k] t1 v1
            if {($v0 - $level) * ($v1 - $level) <= 0 && $v1 != $v0} {
                set crossing [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
                break
            }
        }
        if {$crossing eq {}} {
            error "edge: the step from $t_step s never crosses [expr {100 * $share}] %"
        }
        lappend times $crossing
    }
    lassign $times t20 t80
    return [expr {0.6 * $swing / ($t80 - $t20)}]
}

# Time constant of two equal poles whose step settles to 1 LSB in the same
# time: (1 + x) exp(-x) = LSB / swing, with x = settling / tau
proc fit::ladder_tau {pairs t_step t_end} {
    set window [measure::window $pairs $t_step $t_end ladder]
    set swing [expr {abs([lindex $window end 1] - [lindex $window 0 1])}]
    set settling [expr {[measure::settling $pairs $t_step $t_end] * 1e-9}]
    if {!($settling > 0)} {
        error "ladder: the step from $t_step s settles at once"
    }
    set share [expr {$measure::lsb / $swing}]
    if {!($share < 0.5)} {
        error "ladder: the step from $t_step s is only $swing V"
    }

    # Bisection on x between 1 and 100, a fixed count of halvings
    set low 1.0
    set high 100.0
    for {set i 0} {$i < 60} {incr i} {
        set x [expr {0.5 * ($low + $high)}]
        if {(1 + $x) * exp(-$x) > $share} {
            set low $x
        } else {
            set high $x
        }
    }
    return [expr {$settling / $x}]
}

# DECKS

# Write a deck from its template into the folder and run it there, since
# ngspice writes its data files into the working directory. Returns the log.
proc fit::simulate {template folder output substitutions} {
    set text [string map $substitutions [measure::read_text $template]]
    if {[regexp {@[A-Z]+@} $text token]} {
        error "[file tail $template]: no value for $token"
    }
    set deck [file join $folder $output.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set log [file join $folder $output.log]
    cd $folder
    if {[catch {exec ngspice -b $deck >$log 2>@1} message]} {
        error "$output: ngspice failed ($message), see $log"
    }
    set text [measure::read_text $log]
    if {[regexp -line {^.*(Error|error:|Simulation interrupted|Timestep too small).*$} $text line]} {
        error "$output: $line, see $log"
    }
    return $text
}

# MODEL CARD

proc fit::card {name parameters} {
    set lines [list ".model $name rouse_ladder"]
    dict for {key value} $parameters {
        lappend lines [format "+ %s = %.8g" $key $value]
    }
    return [join $lines \n]\n
}
