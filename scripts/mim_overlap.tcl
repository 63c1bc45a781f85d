# The kit's tech file puts the MIM layer on a plane of its own outside the
# metal stack, so capm never shields metal3 from metal4, and Magic adds the
# metal4-over-metal3 area capacitance of each top plate on top of the MIM
# device, whose model already holds it. The share removed is the area of the
# top plate's metal4 over the capm, (w - 0.39) x (l - 0.39) as the kit's
# generator draws it, times the tech file's overlap capacitance. The fringe
# and the rest of the two nets' wiring stay.

proc fail {message} {
    puts stderr "mim_overlap: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Capacitance of a SPICE value with an optional suffix, in farads
proc farads {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)F?$} $value -> mantissa suffix]
        && [string is double -strict $mantissa]} {
        set factor [expr {$suffix eq "" ? 1.0 : [dict get $scale [string tolower $suffix]]}]
        return [expr {$mantissa * $factor}]
    }
    fail "capacitance '$value' is not a number"
}

# The nominal metal4-over-metal3 overlap capacitance, aF/um2: the first
# "defaultoverlap allm4 metal4 allm3 metal3" of the extract section, which
# belongs to the nominal variants (),(orig),(si).
proc overlap_af_per_um2 {tech} {
    set inside 0
    foreach line [split [read_file $tech] \n] {
        if {[regexp {^extract\s*$} $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\s*variants\s+(\S+)} $line -> variants]} {
            set nominal [expr {[string first "()" $variants] >= 0}]
        } elseif {$inside && [info exists nominal] && $nominal
                  && [regexp {^\s*defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+([0-9.]+)} $line -> value]} {
            return $value
        }
    }
    fail "no nominal metal4 over metal3 overlap capacitance in $tech"
}

proc strip {tech in out report} {
    set overlap [overlap_af_per_um2 $tech]
    set lines [split [read_file $in] \n]

    # The MIM devices: top plate first, then the bottom plate
    set shares [dict create]
    set devices {}
    foreach line $lines {
        if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> top bottom parameters]} {
            continue
        }
        if {![regexp {(?:^|\s)w=([0-9.]+)} $parameters -> w] || ![regexp {(?:^|\s)l=([0-9.]+)} $parameters -> l]} {
            fail "a MIM without w and l: $line"
        }
        set area [expr {($w - 0.39) * ($l - 0.39)}]
        set share [expr {$area * $overlap * 1e-18}]
        set pair [lsort [list $top $bottom]]
        dict set shares $pair [expr {[dict exists $shares $pair] ? [dict get $shares $pair] + $share : $share}]
        lappend devices [list $top $bottom $w $l $area $share]
    }
    if {[llength $devices] == 0} {
        fail "no sky130_fd_pr__cap_mim_m3_1 in $in"
    }

    # The parasitic capacitors between plate nets, less the MIMs' share
    set found [dict create]
    set written {}
    foreach line $lines {
        if {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> name a b value rest]} {
            set pair [lsort [list $a $b]]
            if {[dict exists $shares $pair]} {
                if {[dict exists $found $pair]} {
                    fail "two parasitic capacitors between [join $pair { and }] in $in"
                }
                set before [farads $value]
                set after [expr {$before - [dict get $shares $pair]}]
                if {$after < 0} {
                    fail [format "the parasitic between %s is %.2f fF, less than the MIM share of %.2f fF" \
                        [join $pair { and }] [expr {$before * 1e15}] [expr {[dict get $shares $pair] * 1e15}]]
                }
                dict set found $pair [list $name $before $after]
                set line [format "%s %s %s %.6g%s" $name $a $b $after $rest]
            }
        }
        lappend written $line
    }
    foreach pair [dict keys $shares] {
        if {![dict exists $found $pair]} {
            fail "no parasitic capacitor between the plate nets [join $pair { and }] in $in"
        }
    }

    set channel [open $out w]
    puts $channel "* [file tail $in] less the metal3-metal4 overlap over each MIM (scripts/mim_overlap.tcl)"
    puts -nonewline $channel [join $written \n]
    close $channel

    set channel [open $report w]
    puts $channel "metal4 over metal3 overlap capacitance in the tech file: $overlap aF/um2"
    puts $channel ""
    puts $channel [format "%-10s %-10s %7s %7s %12s %10s %10s" top bottom w l "m4 over um2" "device pF" "share fF"]
    foreach device $devices {
        lassign $device top bottom w l area share
        puts $channel [format "%-10s %-10s %7.2f %7.2f %12.2f %10.3f %10.2f" $top $bottom $w $l $area \
            [expr {2e-3 * ($w + 0.15) * ($l + 0.15)}] [expr {$share * 1e15}]]
    }
    puts $channel ""
    puts $channel [format "%-16s %-6s %12s %12s %12s" "plate nets" capacitor "extracted fF" "MIM share fF" "kept fF"]
    dict for {pair record} $found {
        lassign $record name before after
        puts $channel [format "%-16s %-6s %12.2f %12.2f %12.2f" [join $pair -] $name \
            [expr {$before * 1e15}] [expr {($before - $after) * 1e15}] [expr {$after * 1e15}]]
    }
    close $channel
    puts [read_file $report]
}

# "name = number" figures of each loop run under FOLDER/spec/loop
proc loop_runs {folder} {
    set runs [dict create]
    foreach path [lsort [glob -nocomplain -type d [file join $folder spec loop *]]] {
        set figures [dict create]
        set log [file join $path run.log]
        if {[file readable $log]} {
            foreach line [split [read_file $log] \n] {
                if {[regexp {^(pm_deg|ugf_mhz|fvf_peak_db|crossings)\s*=\s*(\S+)$} $line -> name value]
                    && [string is double -strict $value]} {
                    dict set figures $name $value
                }
            }
        }
        dict set runs [file tail $path] $figures
    }
    return $runs
}

proc compare {with without out} {
    set before [loop_runs $with]
    set after [loop_runs $without]
    if {[dict size $before] == 0} {
        fail "no loop runs under $with"
    }
    set lines [list [format "%-32s %10s %10s %8s %12s %12s" run "pm with" "pm without" change "peak with" "peak without"]]
    set missing 0
    dict for {run figures} $before {
        if {![dict exists $after $run]} {
            fail "run $run is under $with but not under $without"
        }
        set other [dict get $after $run]
        foreach figures_of [list $figures $other] {
            foreach name {pm_deg fvf_peak_db} {
                if {![dict exists $figures_of $name]} {
                    incr missing
                }
            }
        }
        if {$missing} {
            fail "run $run lacks its phase margin or peaking"
        }
        lappend lines [format "%-32s %10.2f %10.2f %8.2f %12.3f %12.3f" $run \
            [dict get $figures pm_deg] [dict get $other pm_deg] \
            [expr {[dict get $other pm_deg] - [dict get $figures pm_deg]}] \
            [dict get $figures fvf_peak_db] [dict get $other fvf_peak_db]]
    }
    if {[dict size $after] != [dict size $before]} {
        fail "$without has [dict size $after] loop runs, $with [dict size $before]"
    }
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}

switch -- [lindex $argv 0] {
    strip {
        if {[llength $argv] != 5} {
            fail "usage: tclsh scripts/mim_overlap.tcl strip TECH IN.spice OUT.spice REPORT"
        }
        strip {*}[lrange $argv 1 end]
    }
    compare {
        if {[llength $argv] != 4} {
            fail "usage: tclsh scripts/mim_overlap.tcl compare WITH WITHOUT OUT"
        }
        compare {*}[lrange $argv 1 end]
    }
    default {
        fail "usage: tclsh scripts/mim_overlap.tcl strip|compare ..."
    }
}
