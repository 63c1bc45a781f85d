proc fail {message} {
    puts stderr "rc_summary: $message"
    exit 1
}

# Figures of each bench with their limits: the locked rows phase_margin and
# phase_margin_ends (55 deg), fvf_peaking (3 dB), ugf (15 MHz, a row at
# 20 pF only), settle_up and settle_down (150 ns), and the architecture's
# 5 mV budget of static drop on each supply. A limit of "-" marks a figure
# printed for information.
set figures {
    loop {
        pm_deg      {min 55 {}}
        fvf_peak_db {max 3 {}}
        ugf_mhz     {min 15 20p}
        crossings   {- - {}}
    }
    settle {
        up_ns         {max 150 {}}
        down_ns       {max 150 {}}
        overshoot_lsb {- - {}}
    }
    supply_drop {
        vdd_drop_mv {max 5 {}}
        vss_rise_mv {max 5 {}}
        supply_ma   {- - {}}
    }
}

if {[llength $argv] < 2} {
    fail "usage: tclsh scripts/rc_summary.tcl OUT BENCH:FOLDER:CORNERS:CODES:CLOADS\[:RANGES\] ..."
}
set out [lindex $argv 0]
set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# "name = number" lines of a run's logs
proc read_figures {folder} {
    global number
    set found [dict create]
    foreach log {run.log post.log} {
        set path [file join $folder $log]
        if {![file readable $path]} continue
        set channel [open $path]
        while {[gets $channel line] >= 0} {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [regexp $number $value]} {
                dict set found $name $value
            }
        }
        close $channel
    }
    return $found
}

# A run folder's corner and parameters from its name, which is the corner
# followed by _name_value pairs (ss_hot_cload_10p_code_0.0_range_1.0).
proc parse_run {name corners} {
    foreach corner [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} $corners] {
        if {[string first "${corner}_" $name] == 0 || $name eq $corner} {
            set rest [string range $name [string length $corner] end]
            set parameters [dict create]
            foreach {- key value} [regexp -all -inline {_([a-z]+)_([^_]+)} $rest] {
                if {$key in {code range} && [string is double -strict $value]} {
                    set value [expr {int(round($value))}]
                }
                dict set parameters $key $value
            }
            return [list $corner $parameters]
        }
    }
    return {}
}

# One line a figure of one run, marked against its limit
proc judge {bench corner code cload range other path} {
    global figures lines missing missed judged
    set where [format "%-12s %-8s %-5s %-6s %-5s %-10s" $bench $corner $code $cload $range $other]
    set found [read_figures $path]
    dict for {figure limit} [dict get $figures $bench] {
        lassign $limit sense bound only
        if {![dict exists $found $figure]} {
            lappend lines [format "%s %-14s NO FIGURE: %s (%s)" $where $figure [run_error $path] $path]
            incr missing
            continue
        }
        set value [dict get $found $figure]
        if {$sense eq "-" || ($only ne "" && $cload ni $only)} {
            set mark [expr {$sense eq "-" ? "information" : "no limit at $cload (row at [join $only ,])"}]
            set text "-"
        } else {
            incr judged
            set text [expr {$sense eq "min" ? ">= $bound" : "<= $bound"}]
            if {($sense eq "min" && $value >= $bound) || ($sense eq "max" && $value <= $bound)} {
                set mark met
            } else {
                set mark MISSED
                incr missed
            }
        }
        lappend lines [format "%s %-14s %12.5g  %-7s %s" $where $figure $value $text $mark]
    }
}

# Why a run gave no figure: the first error line of its post or its log
proc run_error {path} {
    foreach log {post.log run.log} {
        set file [file join $path $log]
        if {![file readable $file]} continue
        set channel [open $file]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp -nocase {error|fail|abort|too short|outside|cannot|no such} $line]} {
                return [string trim $line]
            }
        }
    }
    return "no figure in the run's logs"
}

set lines {}
set missing 0
set missed 0
set judged 0
# A plan is BENCH:FOLDER:CORNERS:CODES:CLOADS, and :RANGES where the runs
# sweep the output range, with commas between values and "-" for a
# parameter that the bench does not sweep. A planned run with no folder, or
# with no figure, fails once the summary is written, while a missed limit is
# only marked.
foreach plan [lrange $argv 1 end] {
    set parts [split $plan :]
    if {[llength $parts] ni {5 6}} {
        fail "plan '$plan' is not BENCH:FOLDER:CORNERS:CODES:CLOADS\[:RANGES\]"
    }
    lassign $parts bench folder corners codes cloads ranges
    if {![dict exists $figures $bench]} {
        fail "no figures known for bench $bench"
    }
    set corners [split $corners ,]
    set codes [expr {$codes eq "-" ? {-} : [split $codes ,]}]
    set cloads [expr {$cloads eq "-" ? {-} : [split $cloads ,]}]
    set ranges [expr {$ranges in {"" "-"} ? {-} : [split $ranges ,]}]

    # The run folders that signoff left, by corner, code, load and range,
    # with any other parameter of the run (such as a row's vdd) beside them
    set runs [dict create]
    foreach path [lsort [glob -nocomplain -type d [file join $folder spec $bench *]]] {
        set parsed [parse_run [file tail $path] $corners]
        if {$parsed eq ""} continue
        lassign $parsed corner parameters
        set code "-"
        set cload "-"
        set range "-"
        set other {}
        dict for {key value} $parameters {
            switch -- $key {
                code {set code $value}
                cload {set cload $value}
                range {set range $value}
                default {lappend other "$key=$value"}
            }
        }
        dict lappend runs [list $corner $code $cload $range] [list [join $other ,] $path]
    }

    # Each planned run must be there; runs beyond the plan (the same point
    # with another parameter) are judged too
    foreach corner $corners {
        foreach code $codes {
            foreach cload $cloads {
                foreach range $ranges {
                    set key [list $corner $code $cload $range]
                    if {![dict exists $runs $key]} {
                        lappend lines [format "%-12s %-8s %-5s %-6s %-5s %-10s MISSING: no run folder under %s" \
                            $bench $corner $code $cload $range - $folder/spec/$bench]
                        incr missing
                        continue
                    }
                    foreach run [dict get $runs $key] {
                        lassign $run other path
                        judge $bench $corner $code $cload $range [expr {$other eq "" ? "-" : $other}] $path
                    }
                }
            }
        }
    }
}

set channel [open $out w]
puts $channel [format "%-12s %-8s %-5s %-6s %-5s %-10s %-14s %12s  %-7s %s" \
    bench corner code cload range other figure value limit mark]
foreach line $lines {
    puts $channel $line
}
puts $channel "judged $judged figures: [expr {$judged - $missed}] met, $missed missed; $missing runs or figures missing"
close $channel

puts "rc_summary: $out: judged $judged figures, $missed missed, $missing missing"
if {$missing > 0} {
    fail "$missing runs or figures are missing; see $out"
}
