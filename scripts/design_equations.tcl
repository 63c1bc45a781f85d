package require Tcl 8.6

# Design values come from the operating-point bench (schematic, code 128).
# Each derived figure is printed beside the bench figure that checks it.

namespace eval equations {
    variable lsb 1.5625e-3
    variable step 0.4
    variable ugf_row 15e6
    variable ugf_margin 1.2
    variable ladder_budget 5e-9
    variable pi [expr {acos(-1)}]
}

# RUN FOLDERS

# A deck's figures are in run.log, a command bench's in command.log
proc equations::printed {folder name} {
    set path [file join $folder run.log]
    if {![file readable $path]} {
        set path [file join $folder command.log]
    }
    if {![file readable $path]} {
        error "$folder holds no run.log or command.log"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]
            || ![string is double -strict $value]} {
        error "$path prints no number for $name"
    }
    return $value
}

proc equations::folder {root bench name} {
    set path [file join $root spec $bench $name]
    if {![file isdirectory $path]} {
        error "no run folder $path"
    }
    return $path
}

# COMPLEX ARITHMETIC
# A complex number is a list {real imaginary}.

proc equations::add {args} {
    set re 0.0
    set im 0.0
    foreach z $args {
        set re [expr {$re + [lindex $z 0]}]
        set im [expr {$im + [lindex $z 1]}]
    }
    return [list $re $im]
}

proc equations::neg {z} {
    return [list [expr {-[lindex $z 0]}] [expr {-[lindex $z 1]}]]
}

proc equations::mul {args} {
    set result {1.0 0.0}
    foreach z $args {
        lassign $result a b
        lassign $z c d
        set result [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
    }
    return $result
}

proc equations::div {x y} {
    lassign $x a b
    lassign $y c d
    set norm [expr {$c * $c + $d * $d}]
    return [list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]]
}

proc equations::magnitude {z} {
    return [expr {hypot([lindex $z 0], [lindex $z 1])}]
}

proc equations::degrees {z} {
    variable pi
    return [expr {180.0 / $pi * atan2([lindex $z 1], [lindex $z 0])}]
}

# s C + g
proc equations::branch {s capacitance {conductance 0.0}} {
    return [list $conductance [expr {[lindex $s 1] * $capacitance}]]
}

# DESIGN VALUES AT ONE CORNER

proc equations::design {folder cload} {
    set d [dict create cload $cload]
    foreach {key name scale} {
        gm1 gm1_ms 1e-3  tail id_tail_ua 1e-6  gm2 gm2_ms 1e-3  gain2 gain2_db 1
        gm9 gm9_ms 1e-3  gm10 gm10_ms 1e-3  gm11 gm11_ms 1e-3  id11 id11_ua 1e-6
        gm12 gm12_ms 1e-3  gm3 gm3_ms 1e-3  gmff gmff_ms 1e-3  idff idff_ua 1e-6
        id5 id2_ua 1e-6  rfvf r_fvf_ohm 1  cascode gm_cascode_ms 1e-3  mirror gm_mirror_ms 1e-3
        c1 c1_ff 1e-15  c2_devices c2_ff 1e-15  cx cx_ff 1e-15  cy_devices cy_ff 1e-15
        cmirror cmirror_ff 1e-15  cfold cfold_ff 1e-15  cd2 cd2_ff 1e-15
        cm1 cm1_ff 1e-15  cm2 cm2_ff 1e-15  c2_mim cv2_mim_ff 1e-15  cy_mim cy_mim_ff 1e-15
    } {
        dict set d $key [expr {$scale * [printed $folder $name]}]
    }
    dict set d c2 [expr {[dict get $d c2_devices] + [dict get $d c2_mim]}]
    dict set d cy [expr {[dict get $d cy_devices] + [dict get $d cy_mim]}]
    dict set d g2 [expr {[dict get $d gm2] / 10 ** ([dict get $d gain2] / 20.0)}]
    return $d
}

# SMALL-SIGNAL MODEL
# Nodes V1, V2 and VOUT, with X = H(s) V2 from the FVF's own loop. The first
# stage carries its fold pole and its mirror's doublet, the pull-up its
# mirror pole. Conductances other than stage 2's are left out, so the
# figures hold above the dominant pole only.

proc equations::fvf {d s} {
    dict with d {
        # Cm2 reaches AC ground through V1's capacitance
        set cx_load [expr {$cx + $cm2 * ($c1 + $cm1) / ($c1 + $cm1 + $cm2)}]
        set numerator [mul [list $gm9 0.0] [branch $s $cy $gm10]]
        set denominator [add [mul $s $s [list [expr {$cx_load * $cy}] 0.0]] \
            [mul $s [list [expr {$gm9 * $cy}] 0.0]] [list [expr {$gm9 * $gm10}] 0.0]]
    }
    return [div $numerator $denominator]
}

proc equations::parts {d frequency} {
    variable pi
    set s [list 0.0 [expr {2 * $pi * $frequency}]]
    dict with d {
        set fold [div {1.0 0.0} [branch $s [expr {$cfold / $cascode}] 1.0]]
        set doublet [div [branch $s [expr {$cd2 / (2 * $mirror)}] 1.0] \
            [branch $s [expr {$cd2 / $mirror}] 1.0]]
        set stage1 [mul [list $gm1 0.0] $fold $doublet]
        set pullup [div [list $gm3 0.0] [branch $s [expr {$cmirror / $gm12}] 1.0]]
        set stage2 [div [list $gm2 0.0] [branch $s $c2 $g2]]
        set output [branch $s [expr {$cload + $cm1}]]
        set node1 [branch $s [expr {$c1 + $cm1 + $cm2}]]
        set miller [branch $s $cm1]
        set forward [add $miller [list [expr {-$gmff}] 0.0] [neg [mul $pullup $stage2]]]
    }
    return [dict create stage1 $stage1 stage2 $stage2 output $output node1 $node1 \
        miller $miller forward $forward fvf [fvf $d $s] feedback [branch $s $cm2]]
}

# Loop gain of the follower, broken at VOUT
proc equations::outer {d frequency} {
    set p [parts $d $frequency]
    dict with p {
        set inner [mul $feedback $fvf $stage2]
        set denominator [add [mul $output [add $node1 $inner]] [neg [mul $miller $forward]]]
        return [neg [div [mul $stage1 $forward] $denominator]]
    }
}

# Return ratio of the inner Miller loop, broken between X and Cm2, with the
# outer loop closed
proc equations::inner {d frequency} {
    set p [parts $d $frequency]
    dict with p {
        set denominator [add [mul $output $node1] [neg [mul [add $miller $stage1] $forward]]]
        return [div [mul $fvf $stage2 $feedback $output] $denominator]
    }
}

# Unity-gain crossings over a log sweep, with the margin taken as the loop
# benches take it
proc equations::crossings {command d low high {wrap 0}} {
    set points 4000
    set ratio [expr {($high / $low) ** (1.0 / $points)}]
    set previous {}
    set found {}
    set offset 0.0
    set last_phase {}
    for {set k 0} {$k <= $points} {incr k} {
        set f [expr {$low * $ratio ** $k}]
        set z [$command $d $f]
        set gain [expr {20 * log10([magnitude $z])}]
        set phase [expr {[degrees $z] + $offset}]
        if {$last_phase ne "" && abs($phase - $last_phase) > 180} {
            set turn [expr {$phase > $last_phase ? -360.0 : 360.0}]
            set offset [expr {$offset + $turn}]
            set phase [expr {$phase + $turn}]
        }
        set last_phase $phase
        if {$previous ne ""} {
            lassign $previous f0 gain0 phase0
            if {($gain0 >= 0) != ($gain >= 0)} {
                set w [expr {$gain0 / ($gain0 - $gain)}]
                set fc [expr {$f0 * ($f / $f0) ** $w}]
                set pc [expr {$phase0 + $w * ($phase - $phase0)}]
                if {$wrap} {
                    set wrapped [expr {$pc - 360 * floor(($pc + 180) / 360.0)}]
                    set margin [expr {180 - abs($wrapped)}]
                } else {
                    set margin [expr {180 + $pc}]
                }
                lappend found $fc $margin
            }
        }
        set previous [list $f $gain $phase]
    }
    if {[llength $found] == 0} {
        error "$command: no unity-gain crossing from $low to $high Hz"
    }
    return $found
}

# Worst margin over every crossing, and the crossing the bench reports
proc equations::summary {found which} {
    set worst 1000
    foreach {f margin} $found {
        set worst [expr {min($worst, $margin)}]
    }
    set ugf [expr {$which eq "first" ? [lindex $found 0] : [lindex $found end-1]}]
    return [list $ugf $worst]
}

proc equations::fvf_peaking {d limit} {
    variable pi
    set peak 0.0
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {1e5 * ($limit / 1e5) ** ($k / 400.0)}]
        set s [list 0.0 [expr {2 * $pi * $f}]]
        set peak [expr {max($peak, 20 * log10([magnitude [fvf $d $s]]))}]
    }
    return $peak
}

# CLOSED FORMS
# Stiff FVF (X = V2), C1 and C2 kept, conductances left out.

proc equations::closed {d} {
    variable pi
    dict with d {
        set wu [expr {$gm1 / $cm1}]
        set b1 [expr {$cm2 * ($cload + $cm1) / ($gm3 * $cm1) + $gmff * $c2 / ($gm2 * $gm3)}]
        set b2 [expr {$c2 * ($cm1 * $cload + ($cm2 + $c1) * ($cload + $cm1)) / ($gm2 * $gm3 * $cm1)}]
        set wp2 [expr {$gm3 * $cm1 / ($cm2 * ($cload + $cm1))}]
        set wp3 [expr {$gm2 * $cm2 * ($cload + $cm1) / ($c2 * ($cm1 * $cload + ($cm2 + $c1) * ($cload + $cm1)))}]

        # Zeros of Cm1 C2 s^2 - gmff C2 s - gm2 gm3
        set half [expr {$gmff / (2 * $cm1)}]
        set root [expr {sqrt($half ** 2 + $gm2 * $gm3 / ($cm1 * $c2))}]

        # FVF loop: natural frequency and damping with Cm2 on X
        set cx_load [expr {$cx + $cm2 * ($c1 + $cm1) / ($c1 + $cm1 + $cm2)}]
        set wfvf [expr {sqrt($gm9 * $gm10 / ($cx_load * $cy))}]
        set zeta [expr {0.5 * sqrt($gm9 * $cy / ($gm10 * $cx_load))}]
    }
    set hz [expr {1 / (2 * $pi)}]
    return [dict create \
        gbw [expr {$wu * $hz}] \
        slew [expr {[dict get $d tail] / [dict get $d cm1]}] \
        linear_range [expr {[dict get $d tail] / [dict get $d gm1]}] \
        wp2 [expr {$wp2 * $hz}] wp3 [expr {$wp3 * $hz}] \
        pair [expr {$hz / sqrt($b2)}] q [expr {sqrt($b2) / $b1}] \
        rhp_zero [expr {($half + $root) * $hz}] lhp_zero [expr {($root - $half) * $hz}] \
        rhp_zero_without_ff [expr {sqrt([dict get $d gm2] * [dict get $d gm3] / ([dict get $d cm1] * [dict get $d c2])) * $hz}] \
        fvf [expr {$wfvf * $hz}] zeta $zeta cx_load $cx_load \
        doublet [expr {[dict get $d mirror] / [dict get $d cd2] * $hz}] \
        fold [expr {[dict get $d cascode] / [dict get $d cfold] * $hz}] \
        pullup_mirror [expr {[dict get $d gm12] / [dict get $d cmirror] * $hz}]]
}

# Full-scale step: slewing at I_tail / Cm1 down to the linear range
# I_tail / gm1, then one pole at the loop's unity-gain frequency to 1 LSB.
proc equations::settling {slew linear_range ugf} {
    variable step
    variable lsb
    variable ladder_budget
    variable pi
    return [expr {$ladder_budget + ($step - $linear_range) / $slew
        + log($linear_range / $lsb) / (2 * $pi * $ugf)}]
}

# The 20 to 80 % edge of the same response: slewing to the linear range,
# then the exponential to 80 %
proc equations::edge_rate {slew linear_range} {
    variable step
    set start [expr {0.2 * $step}]
    set end [expr {0.8 * $step}]
    set knee [expr {$step - $linear_range}]
    set tau [expr {$linear_range / $slew}]
    set time [expr {($knee - $start) / $slew + $tau * log($linear_range / ($step - $end))}]
    return [expr {($end - $start) / $time}]
}

# REPORT

proc equations::line {label derived measured unit} {
    set error [expr {100.0 * ($derived / $measured - 1)}]
    puts [format "%-46s %10.4g %10.4g %-6s %+6.1f %%" $label $derived $measured $unit $error]
}

proc equations::line_deg {label derived measured} {
    puts [format "%-46s %10.1f %10.1f %-6s %+6.1f deg" $label $derived $measured deg [expr {$derived - $measured}]]
}

proc equations::main {root} {
    variable pi
    variable ugf_row
    variable ugf_margin
    variable ladder_budget
    variable step
    variable lsb

    # GM1 AND THE TAIL FROM THE UNITY-GAIN FREQUENCY AT SS_HOT
    # Cm1 is two plates of the largest size, and gm1 = 2 pi GBW Cm1.
    set slow [design [folder $root/op operating_point ss_hot] 20e-12]
    set target [expr {$ugf_margin * $ugf_row}]
    dict with slow {
        set gm_over_id [expr {2 * $gm1 / $tail}]
        set gm1_needed [expr {2 * $pi * $target * $cm1}]
        set tail_needed [expr {2 * $gm1_needed / $gm_over_id}]
        set slew_design [expr {4 * $pi * $target / $gm_over_id}]
    }
    puts [format "target UGF at ss_hot, 20 pF: %.1f MHz, %.0f %% above the row" \
        [expr {$target / 1e6}] [expr {100 * ($ugf_margin - 1)}]]
    puts [format "Cm1 at ss_hot: %.2f pF; gm1 needed %.3f mS; pair gm/Id %.1f /V; tail needed %.1f uA, drawn %.1f uA" \
        [expr {1e12 * [dict get $slow cm1]}] [expr {1e3 * $gm1_needed}] $gm_over_id \
        [expr {1e6 * $tail_needed}] [expr {1e6 * [dict get $slow tail]}]]
    puts [format "slew rate at the target, 4 pi GBW / (gm/Id): %.1f V/us" [expr {$slew_design / 1e6}]]

    # The settling time is met at a much lower UGF than the row's
    dict with slow {
        set slew [expr {$tail / $cm1}]
        set range [expr {$tail / $gm1}]
    }
    foreach limit {150e-9 100e-9} {
        set linear [expr {$limit - $ladder_budget - ($step - $range) / $slew}]
        puts [format "UGF that settles within %.0f ns at ss_hot: %.1f MHz" [expr {$limit * 1e9}] \
            [expr {log($range / $lsb) / (2 * $pi * $linear) / 1e6}]]
    }

    # OUTPUT CURRENT FROM THE PAIR PLACEMENT AT SS_HOT, 30 PF
    # gm3 = gm11 x 4 = (gm/Id of XM11) x the output current
    set heavy [dict replace $slow cload 30e-12]
    dict with heavy {
        set gm3_needed [expr {4 * $gm1 / $cm1 * $cm2 * ($cload + $cm1) / $cm1}]
        set output_needed [expr {$gm3_needed / ($gm11 / $id11)}]
        set gm3_design [expr {$gm11 / $id11 * $idff}]
    }
    puts [format "gm3 needed for wp2 >= 4 x gm1/Cm1: %.2f mS; XM11 gm/Id %.1f /V; output current needed %.0f uA, drawn %.0f uA" \
        [expr {1e3 * $gm3_needed}] [expr {[dict get $heavy gm11] / [dict get $heavy id11]}] \
        [expr {1e6 * $output_needed}] [expr {1e6 * [dict get $heavy idff]}]]
    puts [format "gm3 at the drawn current %.2f mS (bench %.2f mS); gmff at XMFF gm/Id %.1f /V: %.2f mS" \
        [expr {1e3 * $gm3_design}] [expr {1e3 * [dict get $heavy gm3]}] \
        [expr {[dict get $heavy gmff] / [dict get $heavy idff]}] [expr {1e3 * [dict get $heavy gmff]}]]
    puts ""

    puts [format "%-46s %10s %10s %-6s %8s" quantity derived measured unit error]
    foreach corner {tt ss_hot} {
        set op [folder $root/op operating_point $corner]
        foreach load {20 30} {
            set d [design $op [expr {$load * 1e-12}]]
            set c [closed $d]
            set case "$corner, $load pF"
            puts [format "%s: Cm1 %.2f pF, Cm2 %.3f pF, C2 %.3f pF, C1 %.3f pF, Cx %.3f pF, Cy %.3f pF" \
                $case [expr {1e12 * [dict get $d cm1]}] [expr {1e12 * [dict get $d cm2]}] \
                [expr {1e12 * [dict get $d c2]}] [expr {1e12 * [dict get $d c1]}] \
                [expr {1e12 * [dict get $c cx_load]}] [expr {1e12 * [dict get $d cy]}]]
            puts [format "%s: gm1/Cm1 %.1f MHz, slew %.1f V/us, linear range %.0f mV" $case \
                [expr {[dict get $c gbw] / 1e6}] [expr {[dict get $c slew] / 1e6}] \
                [expr {1e3 * [dict get $c linear_range]}]]
            puts [format "%s: wp2 %.0f MHz, wp3 %.0f MHz, pair %.0f MHz with Q %.2f" $case \
                [expr {[dict get $c wp2] / 1e6}] [expr {[dict get $c wp3] / 1e6}] \
                [expr {[dict get $c pair] / 1e6}] [dict get $c q]]
            puts [format "%s: zeros %.0f MHz (right half plane) and %.0f MHz (left), %.0f MHz without the feedforward device" \
                $case [expr {[dict get $c rhp_zero] / 1e6}] [expr {[dict get $c lhp_zero] / 1e6}] \
                [expr {[dict get $c rhp_zero_without_ff] / 1e6}]]
            puts [format "%s: FVF loop %.0f MHz, damping %.2f, Cy for a damping of 0.5 %.2f pF, gm3 rFVF %.3f" $case \
                [expr {[dict get $c fvf] / 1e6}] [dict get $c zeta] \
                [expr {1e12 * [dict get $d gm10] * [dict get $c cx_load] / [dict get $d gm9]}] \
                [expr {[dict get $d gm3] * [dict get $d rfvf]}]]

            lassign [summary [crossings equations::outer $d 1e6 2e9] first] ugf pm
            lassign [summary [crossings equations::inner $d 1e6 5e9 1] last] inner_ugf inner_pm
            puts [format "%s: over the derived UGF, pair %.1f, wp2 %.1f, wp3 %.1f, right-half-plane zero %.1f" $case \
                [expr {[dict get $c pair] / $ugf}] [expr {[dict get $c wp2] / $ugf}] \
                [expr {[dict get $c wp3] / $ugf}] [expr {[dict get $c rhp_zero] / $ugf}]]
            puts [format "%s: fold mirror doublet %.0f MHz (%.1f x UGF), fold node %.0f MHz, pull-up mirror %.0f MHz (%.1f x UGF)" $case \
                [expr {[dict get $c doublet] / 1e6}] [expr {[dict get $c doublet] / $ugf}] \
                [expr {[dict get $c fold] / 1e6}] [expr {[dict get $c pullup_mirror] / 1e6}] \
                [expr {[dict get $c pullup_mirror] / $ugf}]]

            set name [format "%s_cload_%dp_code_128.0" $corner $load]
            foreach {view run} {schematic loop_schematic extracted loop} {
                set folder [folder $root/$run loop $name]
                line "$case, UGF against $view" [expr {$ugf / 1e6}] [printed $folder ugf_mhz] MHz
                line_deg "$case, phase margin against $view" $pm [printed $folder pm_deg]
                line "$case, FVF peaking against $view" [fvf_peaking $d [expr {10 * $ugf}]] \
                    [printed $folder fvf_peak_db] dB
            }
            # V2 / V1 = -gm2 / (g2 + s C2) at the crossing
            foreach {view run} {schematic loop_schematic extracted loop} {
                set folder [folder $root/$run loop $name]
                set stage2 [expr {10 ** ([printed $folder stage2_db] / 20.0)}]
                set angle [expr {$pi / 180 * (180 - [printed $folder stage2_deg])}]
                set omega [expr {2 * $pi * 1e6 * [printed $folder ugf_mhz]}]
                set c2_measured [expr {[dict get $d gm2] * sin($angle) / ($stage2 * $omega)}]
                line "$case, C2 against $view V2/V1" [expr {1e12 * [dict get $d c2]}] [expr {1e12 * $c2_measured}] pF
            }

            set folder [folder $root/inner inner_loop $name]
            line "$case, inner loop crossing against schematic" [expr {$inner_ugf / 1e6}] \
                [printed $folder inner_ugf_mhz] MHz
            line_deg "$case, inner loop margin against schematic" $inner_pm [printed $folder inner_pm_deg]

            if {$load == 20} {
                set folder [folder $root/model model $corner]
                set slew [dict get $c slew]
                set range [dict get $c linear_range]
                line "$case, 20-80 % edge against buffer alone" [expr {[edge_rate $slew $range] / 1e6}] \
                    [printed $folder slew_up_edge_v_per_us] V/us
                line "$case, settling up against whole DAC" [expr {1e9 * [settling $slew $range $ugf]}] \
                    [printed $folder up_ns_transistors] ns
                line "$case, settling down against whole DAC" [expr {1e9 * [settling $slew $range $ugf]}] \
                    [printed $folder down_ns_transistors] ns
            }
            puts ""
        }
    }

    # WITHOUT THE CAPACITOR ON V2
    # The inner loop of the same circuit with V2 carrying its devices alone,
    # at the light load where the schematic once oscillated
    set d [dict replace [design [folder $root/op operating_point tt] 10e-12] c2_mim 0.0]
    dict set d c2 [dict get $d c2_devices]
    lassign [summary [crossings equations::inner $d 1e6 5e9 1] last] inner_ugf inner_pm
    set c [closed $d]
    puts [format "tt, 10 pF, without the V2 capacitor (derived only): inner loop crossing %.0f MHz with %.1f deg, FVF loop %.0f MHz" \
        [expr {$inner_ugf / 1e6}] $inner_pm [expr {[dict get $c fvf] / 1e6}]]
    set d [design [folder $root/op operating_point tt] 10e-12]
    lassign [summary [crossings equations::inner $d 1e6 5e9 1] last] inner_ugf inner_pm
    puts [format "tt, 10 pF, as drawn (derived only): inner loop crossing %.0f MHz with %.1f deg" \
        [expr {$inner_ugf / 1e6}] $inner_pm]
}

# The tests source this file for its procedures
if {[info script] ne $::argv0} {
    return
}

if {[catch {
    if {$argc != 1} {
        error "usage: design_equations.tcl RUNS"
    }
    equations::main [lindex $argv 0]
} message]} {
    puts stderr "design_equations.tcl: $message"
    exit 1
}
