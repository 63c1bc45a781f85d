package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc drop {name} {
    set status [catch {
        exec -ignorestderr [info nameofexecutable] \
            [file join $::root scripts supply_drop.tcl] [file join $::here cases $name] 2>@1
    } output options]
    if {$status} {
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

proc figures {output} {
    set values {}
    foreach name {vdd_drop_mv vss_rise_mv} {
        if {[regexp -line "^$name = (\\S+)$" $output - value]} {
            dict set values $name $value
        }
    }
    return $values
}

# KNOWN DROPS
# The worst piece of each net is its second in one file and its first in
# the other.
test drop-known {the lowest VDD piece and the highest VSS piece give the drops} -body {
    lassign [drop supply_nodes.txt] status output
    list $status [figures $output]
} -result {0 {vdd_drop_mv 4.2 vss_rise_mv 2.6}}

test drop-reversed {the same drops come back with the pieces in the other order} -body {
    lassign [drop supply_nodes_reversed.txt] status output
    list $status [figures $output]
} -result {0 {vdd_drop_mv 4.2 vss_rise_mv 2.6}}

test drop-names-piece {the farthest piece is named as a device terminal} -body {
    lassign [drop supply_nodes.txt] status output
    regexp -line {^farthest VDD piece: vdd__label5xt7, a device terminal} $output
} -result 1

# BROKEN INPUT
test drop-no-pieces {a file with no pieces of the supply nets fails} -body {
    lassign [drop supply_nodes_no_pieces.txt] status output
    list $status [string match "*no piece of the buffer's vdd net*" $output]
} -result {1 1}

test drop-garbled {a garbled voltage fails} -body {
    lassign [drop supply_nodes_garbled.txt] status output
    list $status [string match "*garbled value*" $output]
} -result {1 1}

test drop-missing {a missing file fails} -body {
    lindex [drop no_such_file.txt] 0
} -result 1

cleanupTests
