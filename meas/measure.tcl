package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    variable vzero 0.1             ;# output at code 0, V
    variable narrow_lsb 1.5625e-3  ;# (0.5 V - 0.1 V) / 256, RANGE = 0
    variable range 0
    variable lsb $narrow_lsb       ;# of the range in use
    variable codes 256
    variable midscale 128

    # Decimal numbers only, so hex, nan and inf are refused
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    namespace export read_pairs linearity settling overshoot carry function_error ideal \
        set_range range_from_environment
}

# OUTPUT RANGE
# RANGE = 1 doubles the ladder's swing about VREFL, so the code-0 level stays
# and the LSB doubles.

proc measure::set_range {value} {
    variable number
    variable narrow_lsb
    variable range
    variable lsb

    if {![regexp $number $value] || ($value != 0 && $value != 1)} {
        error "range: expected 0 or 1, found \"$value\""
    }
    set range [expr {$value == 0 ? 0 : 1}]
    set lsb [expr {$narrow_lsb * (1 + $range)}]
    return $range
}

# signoff gives a run's range as SIGNOFF_RANGE ("1.0"). A run without one is
# at the decks' default, RANGE = 0.
proc measure::range_from_environment {} {
    global env
    if {![info exists env(SIGNOFF_RANGE)]} {
        return [set_range 0]
    }
    if {[catch {set_range $env(SIGNOFF_RANGE)} range]} {
        error "SIGNOFF_RANGE: $range"
    }
    return $range
}

# READER

proc measure::read_text {path} {
    if {[catch {
        set channel [open $path r]
        try {
            set text [read $channel]
        } finally {
            close $channel
        }
    } message]} {
        error "$path: cannot read file: $message"
    }
    return $text
}

proc measure::read_pairs {path {minimum 1}} {
    variable number

    set text [read_text $path]

    set pairs {}
    set lineno 0
    set previous {}
    foreach line [split $text \n] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$path: line $lineno: expected two numbers, found\
                [llength $fields] fields: [string trim $line]"
        }
        foreach field $fields {
            if {![regexp $number $field] || !(abs(double($field)) < 1e300)} {
                error "$path: line $lineno: not a finite number: $field"
            }
        }
        lassign $fields x y
        set x [expr {double($x)}]
        set y [expr {double($y)}]
        if {$previous ne {} && $x <= $previous} {
            error "$path: line $lineno: x does not increase ($x after $previous)"
        }
        set previous $x
        lappend pairs [list $x $y]
        set last $lineno
    }

    if {[llength $pairs] == 0} {
        error "$path: no data"
    }
    if {[llength $pairs] < $minimum} {
        error "$path: line $last: too few points ([llength $pairs],\
            at least $minimum needed)"
    }
    return $pairs
}

# IDEAL TRANSFER

proc measure::ideal {code} {
    variable vzero
    variable lsb
    return [expr {$vzero + $code * $lsb}]
}

# LINEARITY

# Step of the line through both end codes
proc measure::endpoint_step {volts} {
    set first [lindex $volts 0]
    set last [lindex $volts end]
    set step [expr {($last - $first) / ([llength $volts] - 1)}]
    if {$step <= 0} {
        error "linearity: output at the top code ($last V) is not above\
            the bottom code ($first V)"
    }
    return $step
}

# Signed INL of each code after endpoint fit, in LSB
proc measure::inl_profile {volts} {
    set first [lindex $volts 0]
    set step [endpoint_step $volts]
    set profile {}
    set k 0
    foreach v $volts {
        lappend profile [expr {($v - ($first + $k * $step)) / $step}]
        incr k
    }
    return $profile
}

proc measure::linearity {pairs} {
    variable codes
    variable midscale

    if {[llength $pairs] != $codes} {
        error "linearity: expected $codes codes, found [llength $pairs]"
    }
    set volts {}
    set index 0
    foreach pair $pairs {
        lassign $pair code vout
        if {round($code) != $index} {
            error "linearity: point $index has code $code, expected $index"
        }
        lappend volts $vout
        incr index
    }

    set step [endpoint_step $volts]
    set inl 0.0
    foreach deviation [inl_profile $volts] {
        if {abs($deviation) > $inl} {
            set inl [expr {abs($deviation)}]
        }
    }
    set dnl 0.0
    for {set k 1} {$k < $codes} {incr k} {
        set v [lindex $volts $k]
        set below [lindex $volts [expr {$k - 1}]]
        set deviation [expr {abs(($v - $below) / $step - 1.0)}]
        if {$deviation > $dnl} {
            set dnl $deviation
        }
    }

    set offset [expr {([lindex $volts $midscale] - [ideal $midscale]) * 1e3}]
    variable lsb
    set gain_error [expr {100.0 * ($step / $lsb - 1.0)}]
    return [dict create inl_lsb $inl dnl_lsb $dnl offset_mv $offset gain_error_pct $gain_error]
}

# SETTLING

# Samples from the step to the window end, errors named after the caller
proc measure::window {pairs t_step t_end {caller settling}} {
    if {!($t_end > $t_step)} {
        error "$caller: window end $t_end is not after the step at $t_step"
    }
    set window {}
    foreach pair $pairs {
        set t [lindex $pair 0]
        if {$t > $t_end} {
            break
        }
        if {$t >= $t_step} {
            lappend window $pair
        }
    }
    if {[llength $window] < 10} {
        error "$caller: only [llength $window] samples in the window\
            $t_step to $t_end s, at least 10 needed"
    }
    return $window
}

# A window that has not settled raises an error rather than returning the
# window length, because a clipped number could still pass a loose limit.
proc measure::settling {pairs t_step t_end} {
    variable lsb

    set window [window $pairs $t_step $t_end]

    # Last excursion outside the band
    set final [lindex $window end 1]
    set outside -1
    for {set i [expr {[llength $window] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $window $i 1] - $final) > $lsb} {
            set outside $i
            break
        }
    }
    if {$outside < 0} {
        return 0.0
    }
    if {$outside >= [llength $window] - 2} {
        error "settling: output still outside the 1 LSB band at\
            [lindex $window $outside 0] s, the window ending at $t_end s\
            is too short to settle"
    }

    # Interpolate onto the band edge that was crossed
    lassign [lindex $window $outside] t0 v0
    lassign [lindex $window [expr {$outside + 1}]] t1 v1
    set d0 [expr {$v0 - $final}]
    set d1 [expr {$v1 - $final}]
    set edge [expr {$d0 > 0 ? $lsb : -$lsb}]
    set crossing [expr {$t0 + ($edge - $d0) / ($d1 - $d0) * ($t1 - $t0)}]
    return [expr {($crossing - $t_step) * 1e9}]
}

# CARRY GLITCH

# Area beyond zero of a line from d0 to d1 over dt, exact for a linear segment
proc measure::positive_area {d0 d1 dt} {
    if {$d0 <= 0 && $d1 <= 0} {
        return 0.0
    }
    if {$d0 >= 0 && $d1 >= 0} {
        return [expr {($d0 + $d1) / 2.0 * $dt}]
    }
    set high [expr {max($d0, $d1)}]
    return [expr {$high * $high / (2.0 * abs($d1 - $d0)) * $dt}]
}

# Excursion of one step beyond the range between the output at the step and
# at the window end. Returns the peak in LSB and the area in pV s.
proc measure::step_glitch {pairs t_step t_end} {
    variable lsb

    set before {}
    foreach pair $pairs {
        if {[lindex $pair 0] > $t_step} {
            break
        }
        set before $pair
    }
    if {$before eq {}} {
        error "carry: no sample at or before the step at $t_step s"
    }
    set window [window $pairs $t_step $t_end carry]

    set start [lindex $before 1]
    set final [lindex $window end 1]
    set low [expr {min($start, $final)}]
    set high [expr {max($start, $final)}]
    set peak 0.0
    set area 0.0
    set previous {}
    foreach pair $window {
        lassign $pair t v
        set beyond [expr {max($v - $high, $low - $v, 0.0)}]
        if {$beyond > $peak} {
            set peak $beyond
        }
        if {$previous ne {}} {
            lassign $previous t0 v0
            set dt [expr {$t - $t0}]
            set area [expr {$area + [positive_area [expr {$v0 - $high}] [expr {$v - $high}] $dt]\
                + [positive_area [expr {$low - $v0}] [expr {$low - $v}] $dt]}]
        }
        set previous $pair
    }
    return [list [expr {$peak / $lsb}] [expr {$area * 1e12}]]
}

# Worst of the up and down steps, with the area of that step
proc measure::carry {pairs t_up t_down t_end} {
    if {!($t_up < $t_down && $t_down < $t_end)} {
        error "carry: times must satisfy T_UP < T_DOWN < T_END"
    }
    set worst [step_glitch $pairs $t_up $t_down]
    set down [step_glitch $pairs $t_down $t_end]
    if {[lindex $down 0] > [lindex $worst 0]} {
        set worst $down
    }
    lassign $worst glitch impulse
    return [dict create glitch_lsb $glitch impulse_pvs $impulse]
}

# Largest excursion past the final value, away from the start, in LSB
proc measure::overshoot {pairs t_step t_end} {
    variable lsb

    set window [window $pairs $t_step $t_end]
    set start [lindex $window 0 1]
    set final [lindex $window end 1]
    set direction [expr {$final >= $start ? 1.0 : -1.0}]
    set worst 0.0
    foreach pair $window {
        set excursion [expr {$direction * ([lindex $pair 1] - $final) / $lsb}]
        if {$excursion > $worst} {
            set worst $excursion
        }
    }
    return $worst
}

# FUNCTION ERROR

proc measure::interpolate {pairs t} {
    set low 0
    set high [expr {[llength $pairs] - 1}]
    if {$t < [lindex $pairs $low 0] || $t > [lindex $pairs $high 0]} {
        error "sample time $t s is outside the data\
            ([lindex $pairs $low 0] to [lindex $pairs $high 0] s)"
    }
    if {$high == 0} {
        return [lindex $pairs 0 1]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $pairs $middle 0] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $pairs $low] t0 v0
    lassign [lindex $pairs $high] t1 v1
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

proc measure::function_error {pairs samples} {
    variable lsb
    variable codes

    if {[llength $samples] == 0} {
        error "function_error: no samples"
    }
    set worst 0.0
    foreach sample $samples {
        lassign $sample t code
        if {$code != round($code) || $code < 0 || $code >= $codes} {
            error "function_error: code $code at $t s is not an integer\
                from 0 to [expr {$codes - 1}]"
        }
        set v [interpolate $pairs $t]
        set deviation [expr {abs($v - [ideal [expr {round($code)}]]) / $lsb}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

# SCRIPT SUPPORT

proc measure::report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Command line of a step measurement: FILE T_UP T_DOWN T_END
proc measure::step_arguments {script arguments} {
    if {[llength $arguments] != 4} {
        error "usage: $script FILE T_UP T_DOWN T_END"
    }
    lassign $arguments path t_up t_down t_end
    foreach value [list $t_up $t_down $t_end] {
        if {![string is double -strict $value]} {
            error "time is not a number: $value"
        }
    }
    if {!($t_up < $t_down && $t_down < $t_end)} {
        error "times must satisfy T_UP < T_DOWN < T_END"
    }
    return $arguments
}

# Run a script body, sending any error to stderr with exit status 1
proc measure::main {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
    exit 0
}
