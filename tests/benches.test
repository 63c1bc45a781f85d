package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Instance lines of a file, without end-of-line comments, lower case
proc instances {path} {
    set channel [open $path]
    set lines {}
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^X} $line]} {
            regsub {\s*\$.*$} $line "" line
            lappend lines [string tolower [regsub -all {\s+} [string trim $line] " "]]
        }
    }
    close $channel
    return $lines
}

# The inner loop bench joins the blocks itself so that it can break both Cm2
# plates at X, so it must follow buffer.spice in every other instance and value.
test inner-loop-follows-buffer {the inner loop bench holds the buffer's blocks and capacitors} -body {
    set ports {vin vlad vfb vout vrefl refl vss 0}
    set expected {}
    foreach line [instances [file join $root ip buffer.spice]] {
        set words {}
        foreach word [split $line " "] {
            if {[dict exists $ports $word]} {
                set word [dict get $ports $word]
            }
            lappend words $word
        }
        if {[lindex $words 0] in {xcm2a xcm2b}} {
            lset words 2 xc
        }
        lappend expected [join $words " "]
    }
    set bench [lsearch -all -inline -not [instances [file join $root benches inner_loop.sp]] xladder*]
    expr {$bench eq $expected ? "same" : "bench: $bench\nbuffer: $expected"}
} -result same

cleanupTests
