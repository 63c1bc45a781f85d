proc fail {message} {
    puts stderr "supply_drop: $message"
    exit 1
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: tclsh scripts/supply_drop.tcl NODES_FILE \[CELLS_SPICE\]"
}
set nodes_file [lindex $argv 0]
if {![file readable $nodes_file]} {
    fail "no node voltages in $nodes_file"
}
set channel [open $nodes_file]
set text [read $channel]
close $channel

# Lines are "name = value"; the pins are the top-level nodes vdd and vss.
set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set pins [dict create]
set pieces [dict create vdd {} vss {}]
set read 0
foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq ""} continue
    if {![regexp {^(\S+)\s*=\s*(\S+)$} $line -> name value]} continue
    set name [string tolower $name]
    regexp {^v\((.*)\)$} $name -> name
    if {![regexp $number $value]} {
        fail "garbled value '$value' of $name in $nodes_file"
    }
    incr read
    if {$name eq "vdd" || $name eq "vss"} {
        dict set pins $name $value
    } elseif {[regexp {(^|\.)xbuffer\.(vdd|vss)__(\S+)$} $name -> - net piece]} {
        dict lappend pieces $net [list $name $value]
    }
}
if {$read == 0} {
    fail "no node voltage in $nodes_file"
}
foreach net {vdd vss} {
    if {![dict exists $pins $net]} {
        fail "the $net pin is not in $nodes_file"
    }
    if {[llength [dict get $pieces $net]] == 0} {
        fail "no piece of the buffer's $net net (NET__*) in $nodes_file: is the extraction \"rc\"?"
    }
}

# Devices by node, from the extracted netlist, to name a terminal's device.
set device_of [dict create]
if {[llength $argv] == 2} {
    set cells [lindex $argv 1]
    if {![file readable $cells]} {
        fail "no netlist $cells"
    }
    set channel [open $cells]
    set inside 0
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+buffer\s} $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} break
        if {!$inside || ![regexp -nocase {^x} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set terminals {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend terminals $word
        }
        set model [lindex $terminals end]
        set terminals [lrange $terminals 0 end-1]
        set roles [expr {[llength $terminals] == 4 ? {{source or drain} gate {source or drain} body} : {top bottom}}]
        foreach terminal $terminals role $roles {
            dict lappend device_of [string tolower $terminal] \
                "[lindex $words 0] $model $role"
        }
    }
    close $channel
}

proc describe {piece} {
    global device_of
    set local [regsub {^.*xbuffer\.} $piece ""]
    if {[regexp {__label[0-9]+xt[0-9]+$} $local]} {
        set where "a device terminal"
        if {[dict exists $device_of $local]} {
            append where " ([join [dict get $device_of $local] {, }])"
        }
    } elseif {[regexp {__label[0-9]+xn[0-9]+$} $local]} {
        set where "a node of the wiring, no device terminal"
    } else {
        set where "a piece of unknown kind"
    }
    return "$local, $where"
}

set vdd_pin [dict get $pins vdd]
set vss_pin [dict get $pins vss]
set lowest [lindex [lsort -real -index 1 [dict get $pieces vdd]] 0]
set highest [lindex [lsort -real -index 1 [dict get $pieces vss]] end]
set vdd_drop [expr {1000.0 * ($vdd_pin - [lindex $lowest 1])}]
set vss_rise [expr {1000.0 * ([lindex $highest 1] - $vss_pin)}]

# The farthest point of each net, which bounds the drop to any device source
puts "farthest VDD piece: [describe [lindex $lowest 0]], of [llength [dict get $pieces vdd]] pieces"
puts "farthest VSS piece: [describe [lindex $highest 0]], of [llength [dict get $pieces vss]] pieces"
puts [format "vdd_drop_mv = %.4g" $vdd_drop]
puts [format "vss_rise_mv = %.4g" $vss_rise]
