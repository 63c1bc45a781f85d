load buffer
snap internal

# DEVICES, LEFT TO RIGHT
# Each unit is {type w l nf {drain gate source}} with w per finger, or
# {type w l nf rail} for a dummy. A group lists its units and sits in one
# guard ring whose net is its rail.
set upper {
    {VDD {
        {pfet_01v8 4 1 2 {VBP VBP VDD}}
        {pfet_01v8 4 1 1 {VBN VBP VDD}}
    }}
    {VDD {
        {pfet_01v8 4 1 8 {TAIL VBP VDD}}
        {pfet_01v8_lvt 7.5 0.75 1 VDD}
        {pfet_01v8_lvt 7.5 0.75 2 {A1 VIN TAIL}}
        {pfet_01v8_lvt 7.5 0.75 2 {A2 VFB TAIL}}
        {pfet_01v8_lvt 7.5 0.75 2 {A2 VFB TAIL}}
        {pfet_01v8_lvt 7.5 0.75 2 {A1 VIN TAIL}}
        {pfet_01v8_lvt 7.5 0.75 2 {A1 VIN TAIL}}
        {pfet_01v8_lvt 7.5 0.75 2 {A2 VFB TAIL}}
        {pfet_01v8_lvt 7.5 0.75 2 {A2 VFB TAIL}}
        {pfet_01v8_lvt 7.5 0.75 2 {A1 VIN TAIL}}
        {pfet_01v8_lvt 7.5 0.75 1 VDD}
        {pfet_01v8 10.75 2 1 VDD}
        {pfet_01v8 10.75 2 1 {D2 VBP VDD}}
        {pfet_01v8 10.75 2 1 {V1 VBP VDD}}
        {pfet_01v8 10.75 2 1 {V1 VBP VDD}}
        {pfet_01v8 10.75 2 1 {D2 VBP VDD}}
        {pfet_01v8 10.75 2 1 {D2 VBP VDD}}
        {pfet_01v8 10.75 2 1 {V1 VBP VDD}}
        {pfet_01v8 10.75 2 1 {V1 VBP VDD}}
        {pfet_01v8 10.75 2 1 {D2 VBP VDD}}
        {pfet_01v8 10.75 2 1 VDD}
    }}
    {VDD {
        {pfet_01v8 4 1 4 {V2 VBP VDD}}
    }}
    {VDD {
        {pfet_01v8 4 1 10 {Y VBP VDD}}
    }}
    {VDD {
        {pfet_01v8 3 0.25 1 {VOUT D11 VDD}}
        {pfet_01v8 3 0.25 1 {VOUT D11 VDD}}
        {pfet_01v8 3 0.25 1 {VOUT D11 VDD}}
        {pfet_01v8 3 0.25 1 {VOUT D11 VDD}}
        {pfet_01v8 3 0.25 1 {VOUT D11 VDD}}
        {pfet_01v8 3 0.25 1 {VOUT D11 VDD}}
        {pfet_01v8 3 0.25 1 {VOUT D11 VDD}}
        {pfet_01v8 3 0.25 1 {VOUT D11 VDD}}
        {pfet_01v8 3 0.25 1 {D11 D11 VDD}}
        {pfet_01v8 3 0.25 1 {D11 D11 VDD}}
        {pfet_01v8 3 0.25 1 {D11 D11 VDD}}
        {pfet_01v8 3 0.25 1 {D11 D11 VDD}}
        {pfet_01v8 3 0.25 1 {VOUT D11 VDD}}
        {pfet_01v8 3 0.25 1 {VOUT D11 VDD}}
        {pfet_01v8 3 0.25 1 {VOUT D11 VDD}}
        {pfet_01v8 3 0.25 1 {VOUT D11 VDD}}
        {pfet_01v8 3 0.25 1 {VOUT D11 VDD}}
        {pfet_01v8 3 0.25 1 {VOUT D11 VDD}}
        {pfet_01v8 3 0.25 1 {VOUT D11 VDD}}
        {pfet_01v8 3 0.25 1 {VOUT D11 VDD}}
    }}
}
set lower {
    {VSS {
        {nfet_01v8 4 1 1 {VBP IBIAS VSS}}
        {nfet_01v8 4 1 1 {IBIAS IBIAS VSS}}
        {nfet_01v8 4 1 1 {VBP IBIAS VSS}}
        {nfet_01v8_lvt 0.5 1 1 {VBN VBN VSS}}
    }}
    {VSS {
        {nfet_01v8_lvt 4 0.5 2 {D2 VBN A2}}
        {nfet_01v8_lvt 12 1.5 1 VSS}
        {nfet_01v8_lvt 12 1.5 1 {A2 D2 VSS}}
        {nfet_01v8_lvt 12 1.5 1 {A1 D2 VSS}}
        {nfet_01v8_lvt 12 1.5 1 {A1 D2 VSS}}
        {nfet_01v8_lvt 12 1.5 1 {A2 D2 VSS}}
        {nfet_01v8_lvt 12 1.5 1 {A2 D2 VSS}}
        {nfet_01v8_lvt 12 1.5 1 {A1 D2 VSS}}
        {nfet_01v8_lvt 12 1.5 1 {A1 D2 VSS}}
        {nfet_01v8_lvt 12 1.5 1 {A2 D2 VSS}}
        {nfet_01v8_lvt 12 1.5 1 VSS}
        {nfet_01v8_lvt 4 0.5 2 {V1 VBN A1}}
    }}
    {VSS {
        {nfet_01v8_lvt 4 0.5 2 {V2 V1 VSS}}
        {nfet_01v8 4 0.5 4 {D11 V2 VSS}}
        {nfet_01v8_lvt 4 0.5 20 {VOUT V1 VSS}}
    }}
    {VSS {
        {nfet_01v8 5 0.5 8 {X Y VSS}}
    }}
    {X {
        {nfet_01v8_lvt 5 0.5 12 {Y V2 X}}
    }}
}

# CHANNEL TRACKS, BOTTOM TO TOP
# The lower row's metal4 stubs land on the lower half and the upper row's
# metal3 stubs on the upper half. A metal3 stub then never passes the via
# stack of another net, and each net that has both halves joins them once,
# left of the rows. The fold nodes A1 and A2 are kept apart by supply and
# bias tracks.
set tracks {
    m4:VSS m4:IBIAS m4:X m4:Y m4:V2 m4:V1 m4:D11 m4:VOUT m4:D2 m4:VBP m4:A2 m4:VDD m4:A1 m4:VBN
    m3:VOUT m3:D11 m3:Y m3:V2 m3:V1 m3:D2 m3:VBN m3:A1 m3:VDD m3:A2 m3:VBP m3:VFB m3:VIN m3:TAIL
}
set trackpitch 0.8

# CAPACITORS: w, top plate, bottom plate
set capacitors {
    {27.2 V1 VOUT}
    {27.2 V1 VOUT}
    {15.7 V1 X}
    {15 Y VSS}
}

# HELPERS
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

# Vias from metal1 (or metal2) up to the stub layer of a row. A metal3
# landing between two vias is widened to the metal3 minimum area.
proc stack {x y from to} {
    set levels {m1 m2 m3 m4}
    set vias {via1 via2 via3}
    for {set i [lsearch $levels $from]} {$i < [lsearch $levels $to]} {incr i} {
        via [lindex $vias $i] $x $y
    }
    if {$from ne "m3" && $to eq "m4"} {
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

proc stub {net x y layer} {
    lappend ::stubs [list $net $x $y $layer]
}

proc device {type parameters x y} {
    if {![dict exists $::cells $type$parameters]} {
        dict set ::cells $type$parameters [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$parameters]
    }
    box [um $x] [um $y] [um $x] [um $y]
    getcell [dict get $::cells $type$parameters]
    return [box values]
}

# UNIT
# Gate contacts face the channel, so the gate reaches its track without
# crossing the device. Dummies have them on the rail side instead.
proc unit {row spec left rail} {
    lassign $spec type w l nf nets
    set pmos [string match p* $type]
    set dummy [expr {[llength $nets] == 1}]
    if {$dummy} {
        set nets [list $rail $rail $rail]
    }
    lassign $nets drain gate source
    set toward [dict get $::row $row toward]
    set layer [dict get $::row $row stub]
    set topcontacts [expr {($toward > 0) != $dummy}]

    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $pitch + 0.29 + ($pmos ? 0.36 : 0)}]
    set terminals {}
    foreach net [list $gate $drain $source] name {gate drain source} {
        if {$net ne $rail} {
            lappend terminals $name
        }
    }
    set slot [expr {max($width, 0.9 * [llength $terminals]) + 0.8}]
    set x [expr {$left + ($slot - $width) / 2.0}]
    set bottom [dict get $::row $row diffusion]
    # Diffusion edge above the cell's lower edge, as the generator draws it.
    # The width check below stops the script if the generator changes.
    set offset [expr {$pmos ? ($topcontacts ? 0.31 : 0.5) : ($topcontacts ? 0.13 : 0.44)}]
    set parameters [list w $w l $l nf $nf m 1 guard 0 topc $topcontacts botc [expr {!$topcontacts}]]
    set bounds [device $type $parameters $x [expr {$bottom - $offset}]]
    set drawn [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]
    if {abs($drawn - $width) > 0.01} {
        error "$type w=$w l=$l nf=$nf is $drawn um wide, expected $width"
    }

    # Geometry of the drawn device
    set diffusionleft [expr {$x + ($pmos ? 0.18 : 0)}]
    set top [expr {$bottom + $w}]
    set middle [expr {$bottom + $w / 2.0}]
    set contact [expr {$pmos ? 0.32 : 0.275}]
    set pad [expr {$topcontacts ? $top + $contact : $bottom - $contact}]
    set outer [dict get $::row $row outer]
    set edge [expr {$toward > 0 ? $bottom : $top}]
    set columns {}
    set kinds {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [expr {$diffusionleft + 0.145 + $j * $pitch}]
        lappend kinds [expr {$j % 2 ? "source" : "drain"}]
    }
    set center [expr {$left + $slot / 2.0}]
    set first [lindex $columns 0]
    set last [lindex $columns end]

    # Columns on the rail run straight out to the ring
    foreach column $columns kind $kinds {
        if {[set $kind] eq $rail} {
            rect m1 [expr {$column - 0.115}] $edge [expr {$column + 0.115}] $outer
        }
    }
    set positions {}
    foreach name $terminals {
        lappend positions [expr {$center + 0.9 * ([llength $positions] - ([llength $terminals] - 1) / 2.0)}]
    }
    set gatex [expr {[lsearch $terminals gate] >= 0 ? [lindex $positions 0] : $center}]
    rect m1 [expr {min($first - 0.115, $gatex - 0.18)}] [expr {$pad - 0.115}] \
        [expr {max($last + 0.115, $gatex + 0.18)}] [expr {$pad + 0.115}]
    if {$dummy} {
        return [expr {$left + $slot}]
    }

    # Drain and source bars on metal2, near the channel end of the columns to
    # keep the stubs short
    set near [expr {$w < 2 ? $middle : ($toward > 0 ? $top - 0.4 : $bottom + 0.4)}]
    foreach name {drain source} shift {0 0.9} {
        if {[lsearch $terminals $name] < 0} {
            continue
        }
        set y [expr {$near - $toward * $shift}]
        set position [lindex $positions [lsearch $terminals $name]]
        set span [list $position]
        foreach column $columns kind $kinds {
            if {$kind eq $name} {
                via via1 $column $y
                lappend span $column
            }
        }
        rect m2 [expr {[::tcl::mathfunc::min {*}$span] - 0.18}] [expr {$y - 0.18}] \
            [expr {[::tcl::mathfunc::max {*}$span] + 0.18}] [expr {$y + 0.18}]
        stack $position $y m2 $layer
        stub [set $name] $position $y $layer
    }

    # Gate
    if {[lsearch $terminals gate] >= 0} {
        set y [expr {$pad + $toward * 0.65}]
        rect m1 [expr {$gatex - 0.18}] [expr {min($pad, $y)}] [expr {$gatex + 0.18}] [expr {max($pad, $y)}]
        stack $gatex $y m1 $layer
        stub $gate $gatex $y $layer
    }
    return [expr {$left + $slot}]
}

# ROWS
# The units of a row share one diffusion edge, and its rings share one
# height.
proc tallest {groups} {
    set most 0
    foreach group $groups {
        foreach spec [lindex $group 1] {
            set most [expr {max($most, [lindex $spec 1])}]
        }
    }
    return $most
}

set margin 1.4
set lowerdiffusion 1.3
set lowerinner [expr {$lowerdiffusion + [tallest $lower] + 1.8}]
set channel [expr {$lowerinner + 3.2}]
set upperinner [expr {$channel + [llength $tracks] * $trackpitch + 0.2}]
set upperdiffusion [expr {$upperinner + 1.8}]
set upperouter [expr {$upperdiffusion + [tallest $upper] + 1.0}]
set row [dict create \
    upper [dict create toward -1 stub m3 diffusion $upperdiffusion inner $upperinner outer $upperouter] \
    lower [dict create toward 1 stub m4 diffusion $lowerdiffusion inner $lowerinner outer 0]]
set stubs {}
set cells {}

proc ring {left right bottom top diffusion contact substrate} {
    box [um [expr {($left + $right) / 2.0}]] [um [expr {($bottom + $top) / 2.0}]] \
        [um [expr {($left + $right) / 2.0}]] [um [expr {($bottom + $top) / 2.0}]]
    set rules [dict merge $sky130::ruleset [dict create plus_diff_type $diffusion \
        plus_contact_type $contact sub_type $substrate viagb 100 viagt 100 viagl 0 viagr 0]]
    sky130::guard_ring [expr {$right - $left}] [expr {$top - $bottom}] $rules
}

proc draw_row {name groups} {
    set inner [dict get $::row $name inner]
    set outer [dict get $::row $name outer]
    set bottom [expr {min($inner, $outer)}]
    set top [expr {max($inner, $outer)}]
    set layer [dict get $::row $name stub]
    set x 0
    set edges {}
    foreach group $groups {
        lassign $group rail specs
        if {$rail eq "X"} {
            set x [expr {$x + 3.0}]
        }
        set left $x
        set x [expr {$x + $::margin}]
        foreach spec $specs {
            set x [unit $name $spec $x $rail]
        }
        set x [expr {$x + $::margin}]
        if {$name eq "upper"} {
            ring $left $x $bottom $top nsd nsc nwell
        } elseif {$rail eq "X"} {
            # The follower's own p-well over deep n-well, tied to X
            ring $left $x $bottom $top psd psc pwell
            box [um [expr {$left - 1.6}]] [um [expr {$bottom - 1.6}]] [um [expr {$x + 1.6}]] [um [expr {$top + 1.6}]]
            sky130::deep_nwell_draw
            # The deep n-well's tap ring is local interconnect only
            set tap [expr {$top + 1.63}]
            via mcon [expr {$left - 0.6}] $tap
            rect m1 [expr {$left - 0.8}] [expr {$tap - 0.2}] [expr {$left + 0.2}] [expr {$tap + 0.2}]
            stack [expr {$left - 0.1}] $tap m1 $layer
            stub VDD [expr {$left - 0.1}] $tap $layer
        } else {
            ring $left $x $bottom $top psd psc psub
        }
        stack [expr {$left + 0.8}] $inner m1 $layer
        stub $rail [expr {$left + 0.8}] $inner $layer
        lappend edges $left $x
        set x [expr {$x + 1.5}]
    }
    return $edges
}

set upperedges [draw_row upper $upper]
set loweredges [draw_row lower $lower]

# Rails along the outer ring sides, and one n-well over the whole upper row.
# The lower rail stops short of the follower's deep n-well.
rect m1 [lindex $upperedges 0] [expr {$upperouter - 0.115}] [lindex $upperedges end] [expr {$upperouter + 1.5}]
rect nwell [expr {[lindex $upperedges 0] - 0.5}] [expr {$upperinner - 0.5}] \
    [expr {[lindex $upperedges end] + 0.5}] [expr {$upperouter + 0.5}]
rect m1 [lindex $loweredges 0] -1.5 [lindex $loweredges end-2] 0.115

# CAPACITORS
# Each plate sits beside the rows with its bottom plate on the quieter net.
# The top plate leaves through a metal4 tab on its left, the bottom plate
# through the metal3 strip that the generator draws on its right. Other
# metal3 keeps 1.34 um from a bottom plate (capm.11).
proc track {key} {
    return [expr {$::channel + [lsearch $::tracks $key] * $::trackpitch}]
}

set x [expr {max([lindex $upperedges end], [lindex $loweredges end]) + 6.0}]
foreach capacitor $capacitors {
    lassign $capacitor w topnet bottomnet
    set topy [track m4:$topnet]
    set bottomy [track m4:$bottomnet]
    set y [expr {($topy + $bottomy) / 2.0 - $w / 2.0 - 0.2}]
    device cap_mim_m3_1 [list w $w l $w] $x $y
    rect m4 [expr {$x - 2.4}] [expr {$topy - 0.3}] [expr {$x + 1.0}] [expr {$topy + 0.3}]
    stack [expr {$x - 2.0}] $topy m2 m4
    stub $topnet [expr {$x - 2.0}] $topy m2
    stack [expr {$x + $w + 1.13}] $bottomy m2 m3
    stub $bottomnet [expr {$x + $w + 1.13}] $bottomy m2
    set x [expr {$x + $w + 6.5}]
}

# TRACKS AND STUBS
foreach key $tracks {
    set low($key) 1e9
    set high($key) -1e9
}
foreach entry $stubs {
    lassign $entry net x y layer
    set key [expr {$layer eq "m2" ? "m4:$net" : "$layer:$net"}]
    set y0 [track $key]
    if {$layer ne "m2"} {
        rect $layer [expr {$x - 0.2}] [expr {min($y, $y0)}] [expr {$x + 0.2}] [expr {max($y, $y0)}]
        stack $x $y0 m2 $layer
    }
    set low($key) [expr {min($low($key), $x)}]
    set high($key) [expr {max($high($key), $x)}]
}
set x -1.0
foreach key $tracks {
    set net [lindex [split $key :] 1]
    if {[string match m4:* $key] && [lsearch $tracks m3:$net] >= 0} {
        set y1 [track $key]
        set y2 [track m3:$net]
        rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        stack $x $y1 m2 m3
        stack $x $y2 m2 m3
        foreach end [list $key m3:$net] {
            set low($end) [expr {min($low($end), $x)}]
        }
        set x [expr {$x - 0.9}]
    }
}
foreach key $tracks {
    set y [track $key]
    rect m2 [expr {$low($key) - 0.3}] [expr {$y - 0.2}] [expr {$high($key) + 0.3}] [expr {$y + 0.2}]
}

# LABELS
# Ports first, in the order of the subcircuit, then the probed inner nets
set ports {VIN VFB VOUT IBIAS VDD VSS}
set index 0
foreach net [concat $ports {V1 V2 X Y A1 A2 D2 TAIL VBP VBN D11}] {
    set key [expr {[lsearch $tracks m4:$net] >= 0 ? "m4:$net" : "m3:$net"}]
    set y [track $key]
    box [um [expr {$high($key)}]] [um [expr {$y - 0.2}]] [um [expr {$high($key) + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c metal2
    if {[lsearch $ports $net] >= 0} {
        port make [incr index]
    }
}

select top cell
gds write build/layout/buffer.gds
quit -noprompt
