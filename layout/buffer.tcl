load buffer
snap internal

# MATCHED ARRAYS
# The letters give the order of the two devices' units. Units in the right
# half mirror their terminal order, so every stub of one side has the same
# neighbours as its twin on the other side.
proc interleave {order first second} {
    set units {}
    set half [expr {[string length $order] / 2}]
    foreach letter [split $order ""] {
        set spec [expr {$letter eq "A" ? $first : $second}]
        if {[llength $units] >= $half} {
            lappend spec flip
        }
        lappend units $spec
    }
    return $units
}

set pair [interleave ABBABAAB {pfet_01v8_lvt 7.5 0.75 2 {A1 VIN TAIL}} {pfet_01v8_lvt 7.5 0.75 2 {A2 FB TAIL}}]
set fold [interleave ABBAABABBBAAABABBAAB {pfet_01v8 10.75 2 1 {D2 VBP VDD}} {pfet_01v8 10.75 2 1 {V1 VBP VDD}}]
set mirror [interleave ABBAABBAABBAAB {nfet_01v8_lvt 12 1.5 1 {A2 D2 VSS}} {nfet_01v8_lvt 12 1.5 1 {A1 D2 VSS}}]
set output {}
foreach net {VOUT VOUT VOUT VOUT VOUT VOUT VOUT VOUT D11 D11 D11 D11 VOUT VOUT VOUT VOUT VOUT VOUT VOUT VOUT} {
    lappend output [list pfet_01v8 4.5 0.25 1 [list $net D11 VDD]]
}

# DEVICES, LEFT TO RIGHT
# A unit is {type w l nf {drain gate source}} with w per finger, or
# {type w l nf rail} for a dummy. A group is {rail units role} and sits in
# one guard ring on its rail. The output role has its own supply strap, and
# the follower its own p-well over deep n-well.
set upper [list \
    {VDD {{pfet_01v8 4 1 2 {VBP VBP VDD}} {pfet_01v8 4 1 1 {VBN VBP VDD}}} {}} \
    [list VDD [concat {{pfet_01v8 4 1 7 {TAIL VBP VDD}} {pfet_01v8_lvt 7.5 0.75 1 VDD}} $pair \
        {{pfet_01v8_lvt 7.5 0.75 1 VDD} {pfet_01v8 10.75 2 1 VDD}} $fold {{pfet_01v8 10.75 2 1 VDD}}] {}] \
    {VDD {{pfet_01v8 4 1 10 {V2 VBP VDD}}} {}} \
    {VDD {{pfet_01v8 4 1 10 {Y VBP VDD}}} {}} \
    [list VDD $output output]]
set lower [list \
    {VSS {
        {nfet_01v8 4 1 1 {VBP IBIAS VSS}}
        {nfet_01v8 4 1 1 {IBIAS IBIAS VSS}}
        {nfet_01v8 4 1 1 {VBP IBIAS VSS}}
        {nfet_01v8_lvt 0.5 1 1 {VBN VBN VSS}}
    } {}} \
    [list VSS [concat {{nfet_01v8_lvt 4 0.5 5 {D2 VBN A2}} {nfet_01v8_lvt 12 1.5 1 VSS}} $mirror \
        {{nfet_01v8_lvt 12 1.5 1 VSS} {nfet_01v8_lvt 4 0.5 5 {V1 VBN A1} flip}}] {}] \
    {X {{nfet_01v8_lvt 5 0.5 12 {Y V2 X}}} follower} \
    {VSS {{nfet_01v8 5 0.5 8 {X Y VSS}}} {}} \
    {VSS {{nfet_01v8_lvt 4 0.5 1 {VDD Y V2}} {nfet_01v8_lvt 4 0.5 10 {V2 V1 VSS}} {nfet_01v8 4 0.5 4 {D11 V2 VSS}}} {}} \
    {VSS {{nfet_01v8_lvt 4 0.5 40 {VOUT V1 VSS}}} output}]

# FEEDBACK BLOCK
# Right of the Cm1 plates, around a channel of its own: the feedback
# switches and the divider face it from below, the RANGE decode from above.
# Devices of 0.15 um have single fingers, since the kit's generator
# alternates their gate contacts between the ends.
set below [list \
    [list VSS [concat [lrepeat 4 {nfet_01v8 5 0.15 1 {FOOT WIDE VREFL}}] \
        [interleave AB {nfet_01v8_lvt 4 0.15 1 {FB WIDE TAP}} {nfet_01v8_lvt 4 0.15 1 {FB NARROW VFB}}]] {}] \
    {VSS {} divider}]
set above [list \
    {VDD {
        {pfet_01v8 1.68 0.15 1 {RANGE_N RANGE VDD}}
        {pfet_01v8 4 0.15 1 {PN RANGE VDD}}
        {pfet_01v8 4 0.15 1 {NARROW WIDE PN}}
        {pfet_01v8 4 0.15 1 {PW RANGE_N VDD}}
        {pfet_01v8 4 0.15 1 {WIDE NARROW PW}}
    } {}} \
    {VSS {
        {nfet_01v8 0.84 0.15 1 {RANGE_N RANGE VSS}}
        {nfet_01v8 1 0.15 1 {NARROW RANGE VSS}}
        {nfet_01v8 1 0.15 1 {NARROW WIDE VSS}}
        {nfet_01v8 1 0.15 1 {WIDE RANGE_N VSS}}
        {nfet_01v8 1 0.15 1 {WIDE NARROW VSS}}
    } decode}]

set tapcap 9.5 ;# XCT, w = l in um

# PLATE SWITCHES: {type w l nf {upper gate lower}} in single fingers, the
# series switches first and the hold switch last
set gapswitches [concat [lrepeat 24 {nfet_01v8_lvt 5 0.15 1 {V1 NARROW P1}}] {{nfet_01v8 5 0.15 1 {VSS WIDE P1}}}]
set pocketswitches [concat [lrepeat 12 {nfet_01v8_lvt 5 0.15 1 {V1 NARROW P2}}] {{nfet_01v8 2 0.15 1 {VSS WIDE P2}}}]

# CHANNEL TRACKS, BOTTOM TO TOP: half, net and width
# The lower row's metal4 stubs land on the lower half and the upper row's
# metal3 stubs on the upper half, so a stub never passes another net's via
# stack. The halves of a net are joined where no stub passes. Each pair
# (A1 A2, D2 V1, VIN VFB) is adjacent between two shields of one supply, in
# the same order in both halves, and the compensation nets are wide.
set tracks {
    {lower VDD 0.4} {lower IBIAS 0.4} {lower VBP 0.4} {lower VBN 0.4} {lower D11 0.4}
    {lower X 2.0} {lower Y 2.0} {lower V2 2.0}
    {lower VSS 0.4} {lower A1 0.4} {lower A2 0.4} {lower VSS 0.4}
    {lower D2 2.0} {lower V1 2.0} {lower VSS 0.4} {lower VOUT 2.0}
    {upper VOUT 2.0} {upper VSS 0.4} {upper D2 2.0} {upper V1 2.0}
    {upper VSS 0.4} {upper A1 0.4} {upper A2 0.4} {upper VSS 0.4}
    {upper V2 2.0} {upper Y 2.0} {upper D11 0.4} {upper VBN 0.4} {upper VBP 0.4}
    {upper TAIL 0.4} {upper VDD 0.4} {upper VIN 0.4} {upper FB 0.4} {upper VDD 0.4}
}

# The feedback block's channel, bottom to top. FB and VFB also have tracks
# at its top, which run on over the upper Cm1 plate to the main channel.
set easttracks {
    {below VREFL 1.0} {below FOOT 0.4} {below TAP 0.4} {below VFB 0.4} {below FB 0.4}
    {below NARROW 0.4} {below WIDE 0.4}
    {above NARROW 0.4} {above WIDE 0.4} {above RANGE 0.4} {above RANGE_N 0.4}
    {above PN 0.4} {above PW 0.4} {above FB 0.4} {above VFB 0.4}
}

# CAPACITORS: name, w, top plate, bottom plate
set capacitors {
    {XCY 15 Y VSS}
    {XC2 11.2 V2 VSS}
    {XCM2A 11.2 V1 X}
    {XCM2B 11.2 P2 X}
    {XCM1A 27.2 V1 VOUT}
    {XCM1B 27.2 P1 VOUT}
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

# A contact over a whole area, which Magic writes as an array of cuts
proc cuts {kind x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::${kind}_draw
}

# Vias from one metal up to another at one point. A metal3 landing between
# two vias is widened to the metal3 minimum area.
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

# Via arrays along a length of a stub, for more than one cut a via
proc rise {x y1 y2 from to} {
    set levels {m1 m2 m3 m4}
    set vias {via1 via2 via3}
    for {set i [lsearch $levels $from]} {$i < [lsearch $levels $to]} {incr i} {
        set kind [lindex $vias $i]
        set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
        cuts $kind [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
    }
}

proc stub {net x y layer half} {
    lappend ::stubs [list $net $x $y $layer $half]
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
    lassign $spec type w l nf nets flip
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
    if {$flip eq "flip"} {
        set positions [lreverse $positions]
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
        if {$name eq "drain"} {
            rise $position $y [expr {$y + $toward * 1.2}] m2 $layer
        } else {
            stack $position $y m2 $layer
        }
        stub [set $name] $position $y $layer $row
    }

    # Gate
    if {[lsearch $terminals gate] >= 0} {
        set y [expr {$pad + $toward * 0.65}]
        rect m1 [expr {$gatex - 0.18}] [expr {min($pad, $y)}] [expr {$gatex + 0.18}] [expr {max($pad, $y)}]
        rise $gatex [expr {$y - $toward * 0.6}] $y m1 $layer
        stub $gate $gatex $y $layer $row
    }
    return [expr {$left + $slot}]
}

# DIVIDER
# Six strips of one unit in the order dummy, XRT1, XRB1, XRB2, XRT2, dummy,
# with the divider's ends and tap at the channel. Each half then has one
# strip of each current direction and the same neighbours. The dummies are
# tied to the ring at both ends, and the far ends join in pairs: XRB1 with
# XRB2 on metal1, XRT1 with XRT2 on metal2 across them.
proc divider {row left} {
    set top [expr {[dict get $::row $row inner] - 1.0}]
    set bottom [expr {$top - 44.16}]
    set x [expr {$left + 0.2}]
    set centers {}
    foreach strip {VSS VFB TAP FOOT TAP VSS} {
        device res_high_po_1p41 {w 1.41 l 40 nx 1 m 1 guard 0} $x $bottom
        set center [expr {$x + 0.705}]
        lappend centers $center
        if {$strip eq "VSS"} {
            rect m1 [expr {$center - 0.655}] [expr {$top - 1.0}] [expr {$center + 0.655}] [expr {$top + 1.0}]
            rect m1 [expr {$center - 0.655}] [dict get $::row $row outer] [expr {$center + 0.655}] [expr {$bottom + 1.0}]
        } else {
            rise $center [expr {$top - 1.9}] [expr {$top - 0.2}] m1 m4
            stub $strip $center [expr {$top - 0.2}] m4 $row
        }
        set x [expr {$x + 1.89}]
    }
    lassign $centers - first second third fourth
    rect m1 [expr {$second - 0.655}] [expr {$bottom + 0.03}] [expr {$third + 0.655}] [expr {$bottom + 2.135}]
    foreach center [list $first $fourth] {
        cuts via1 [expr {$center - 0.3}] [expr {$bottom + 0.3}] [expr {$center + 0.3}] [expr {$bottom + 1.85}]
    }
    rect m2 [expr {$first - 0.35}] [expr {$bottom + 0.25}] [expr {$fourth + 0.35}] [expr {$bottom + 1.9}]
    return [expr {$x - 1.89 + 1.61}]
}

# PLATE SWITCHES
# Single fingers side by side in one ring, gates contacted at the top. The
# upper net's columns join on a metal2 bar along the top of the fingers and
# the lower net's on one along the bottom, each with via arrays up to metal5.
# A column on VSS runs down to the ring. NARROW and WIDE cross the ring on
# metal2 just above the gates. Returns the ring's right edge, the two bars'
# heights and the NARROW wire's height.
proc plate_switches {units left bottom} {
    set diffusion [expr {$bottom + 1.3}]
    set top [expr {$diffusion + 5.0}]
    set wire [expr {$top + 0.275}]
    set bars [dict create upper [expr {$top - 0.4}] lower [expr {$diffusion + 0.4}]]
    set columns {}
    set x [expr {$left + $::margin}]
    foreach spec $units {
        lassign $spec type w l nf nets
        lassign $nets upper gate lower
        device $type [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0] [expr {$x + 0.135}] [expr {$diffusion - 0.13}]
        set pad [expr {$diffusion + $w + 0.275}]
        set y [expr {$wire + 0.8 * [lsearch {NARROW WIDE} $gate]}]
        rect m1 [expr {$x + 0.165}] [expr {$pad - 0.115}] [expr {$x + 0.835}] [expr {$pad + 0.115}]
        rect m1 [expr {$x + 0.32}] [expr {$pad - 0.115}] [expr {$x + 0.68}] [expr {$y + 0.13}]
        via via1 [expr {$x + 0.5}] $y
        foreach net [list $upper $lower] column [list [expr {$x + 0.28}] [expr {$x + 0.72}]] side {upper lower} {
            if {$net eq "VSS"} {
                rect m1 [expr {$column - 0.115}] $bottom [expr {$column + 0.115}] $diffusion
            } else {
                via via1 $column [dict get $bars $side]
                dict lappend columns $side $column
            }
        }
        set x [expr {$x + 1.0}]
    }
    dict for {side y} $bars {
        set x1 [::tcl::mathfunc::min {*}[dict get $columns $side]]
        set x2 [::tcl::mathfunc::max {*}[dict get $columns $side]]
        rect m2 [expr {$x1 - 0.18}] [expr {$y - 0.18}] [expr {$x2 + 0.18}] [expr {$y + 0.18}]
        cuts via2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
        cuts via3 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
        rect m4 [expr {$x1 - 0.2}] [expr {$y - 0.8}] [expr {$x2 + 0.2}] [expr {$y + 0.8}]
        cuts via4 $x1 [expr {$y - 0.6}] $x2 [expr {$y + 0.6}]
        rect m5 [expr {$x1 - 0.2}] [expr {$y - 0.8}] [expr {$x2 + 0.2}] [expr {$y + 0.8}]
    }
    set right [expr {$x + $::margin}]
    ring $left $right $bottom [expr {$top + 1.8}] psd psc psub
    return [list $right [dict get $bars upper] [dict get $bars lower] $wire]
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

proc index {half net} {
    set i 0
    foreach entry $::tracks {
        if {[lindex $entry 0] eq $half && [lindex $entry 1] eq $net} {
            return $i
        }
        incr i
    }
    return -1
}

proc track {half net} {
    return [lindex $::trackys [index $half $net]]
}

set margin 1.4
set lowerdiffusion 1.3
set lowerinner [expr {$lowerdiffusion + [tallest $lower] + 1.8}]
set trackys {}
set y [expr {$lowerinner + 3.0}]
set previous 0
foreach entry $tracks {
    set width [lindex $entry 2]
    set y [expr {$y + ($previous + $width) / 2.0 + 0.4}]
    lappend trackys $y
    set previous $width
}
set upperinner [expr {$y + $previous / 2.0 + 1.0}]
set maintracks [llength $tracks]
set upperdiffusion [expr {$upperinner + 1.8}]
set upperouter [expr {$upperdiffusion + [tallest $upper] + 1.0}]
set row [dict create \
    upper [dict create toward -1 stub m3 diffusion $upperdiffusion inner $upperinner outer $upperouter left 0] \
    lower [dict create toward 1 stub m4 diffusion $lowerdiffusion inner $lowerinner outer 0 left 0]]
set stubs {}
set cells {}

proc ring {left right bottom top diffusion contact substrate} {
    box [um [expr {($left + $right) / 2.0}]] [um [expr {($bottom + $top) / 2.0}]] \
        [um [expr {($left + $right) / 2.0}]] [um [expr {($bottom + $top) / 2.0}]]
    set rules [dict merge $sky130::ruleset [dict create plus_diff_type $diffusion \
        plus_contact_type $contact sub_type $substrate viagb 100 viagt 100 viagl 0 viagr 0]]
    sky130::guard_ring [expr {$right - $left}] [expr {$top - $bottom}] $rules
}

# Returns {left right role} for each group
proc draw_row {name groups} {
    set inner [dict get $::row $name inner]
    set outer [dict get $::row $name outer]
    set bottom [expr {min($inner, $outer)}]
    set top [expr {max($inner, $outer)}]
    set layer [dict get $::row $name stub]
    set x [dict get $::row $name left]
    set spans {}
    foreach group $groups {
        lassign $group rail specs role
        if {$role eq "follower"} {
            set x [expr {$x + 3.0}]
        }
        set left $x
        set x [expr {$x + $::margin}]
        if {$role eq "divider"} {
            set x [divider $name $x]
        }
        foreach spec $specs {
            set x [unit $name $spec $x [expr {$role eq "follower" ? "-" : $rail}]]
        }
        set x [expr {$x + $::margin}]
        if {$rail eq "VDD"} {
            ring $left $x $bottom $top nsd nsc nwell
        } elseif {$role eq "follower"} {
            # The follower's own p-well over deep n-well, tied to X
            ring $left $x $bottom $top psd psc pwell
            box [um [expr {$left - 1.6}]] [um [expr {$bottom - 1.6}]] [um [expr {$x + 1.6}]] [um [expr {$top + 1.6}]]
            sky130::deep_nwell_draw
            stack [expr {$left + 0.8}] $inner m1 $layer
            stub $rail [expr {$left + 0.8}] $inner $layer $name
            set ::follower [list [expr {$left - 1.63}] [expr {$bottom - 1.63}] [expr {$x + 1.63}] [expr {$top + 1.63}]]
            set x [expr {$x + 3.0}]
        } else {
            ring $left $x $bottom $top psd psc psub
        }
        lappend spans [list $left $x $role]
        set x [expr {$x + 1.5}]
    }
    return $spans
}

set follower {}
set joins {}
set upperspans [draw_row upper $upper]
set lowerspans [draw_row lower $lower]
set rowsright [expr {max([lindex $upperspans end 1], [lindex $lowerspans end 1])}]

# STUBS
set low {}
set high {}
foreach entry $tracks {
    lappend low 1e9
    lappend high -1e9
}
proc reach {half net x} {
    set i [index $half $net]
    lset ::low $i [expr {min([lindex $::low $i], $x)}]
    lset ::high $i [expr {max([lindex $::high $i], $x)}]
}
proc land_stubs {entries} {
    foreach entry $entries {
        lassign $entry net x y layer half
        set y0 [track $half $net]
        rect $layer [expr {$x - 0.2}] [expr {min($y, $y0)}] [expr {$x + 0.2}] [expr {max($y, $y0)}]
        if {[lindex $::tracks [index $half $net] 2] > 1} {
            rise $x [expr {$y0 - 0.7}] [expr {$y0 + 0.7}] m2 $layer
        } elseif {$layer eq "m3"} {
            stack $x $y0 m2 m3
        } else {
            stack $x $y0 m2 m4
        }
        reach $half $net $x
    }
}
land_stubs $stubs

# FREE COLUMNS
# Places along the channel where no stub of either row passes, 1.6 um
# apart, for joins and towers
set taken {}
foreach entry $stubs {
    lappend taken [lindex $entry 1]
}
if {[llength $follower]} {
    set vddx [expr {[lindex $follower 0] + 0.4}]
    lappend taken [expr {$vddx - 0.6}] [expr {$vddx + 0.6}]
}
set taken [lsort -real $taken]
set free {}
foreach a [lrange $taken 0 end-1] b [lrange $taken 1 end] {
    for {set x [expr {$a + 1.3}]} {$x <= $b - 1.3} {set x [expr {$x + 1.6}]} {
        lappend free $x
    }
}

proc claim {x} {
    set i [lsearch -real $::free $x]
    set ::free [lreplace $::free $i $i]
}

proc nearest {from to} {
    set best {}
    set middle [expr {($from + $to) / 2.0}]
    foreach x $::free {
        if {$best eq "" || abs($x - $middle) < abs($best - $middle)} {
            set best $x
        }
    }
    return $best
}

# JOINS
# A metal3 column from a net's lower track up to its upper track, with via
# arrays at both ends
proc join {net x {from lower} {to upper}} {
    lappend ::joins $net $x
    rect m3 [expr {$x - 0.5}] [track $from $net] [expr {$x + 0.5}] [track $to $net]
    land $from $net $x
    land $to $net $x
}

proc land {half net x} {
    set y [track $half $net]
    set reachy [expr {[lindex $::tracks [index $half $net] 2] > 1 ? 0.6 : 0.14}]
    cuts via2 [expr {$x - 0.5}] [expr {$y - $reachy}] [expr {$x + 0.5}] [expr {$y + $reachy}]
    reach $half $net $x
}

# V1 towers, up to its metal5 strap above the upper track
proc tower {x} {
    set y [track upper V1]
    foreach kind {via2 via3 via4} {
        cuts $kind [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    }
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    reach upper V1 $x
}

proc span {half net} {
    set i [index $half $net]
    return [list [lindex $::low $i] [lindex $::high $i]]
}

# The fold nodes join left of the rows, side by side between two VSS
# columns, so that each sees the same neighbours.
join A2 -3.6
join A1 -5.2

# V1 joins wherever both its tracks pass, and rises to metal5 there. Y, V2
# and VOUT join twice next to their upper devices, since a join crosses the
# V1 tracks. Each compensation net joins once more beyond the rows.
set beyond [expr {$rowsright + 1.5}]
lassign [span lower V1] a b
lassign [span upper V1] c d
foreach x $free {
    if {$x > max($a, $c) - 0.1 && $x < min($b, $d) + 0.1} {
        join V1 $x
        tower $x
        claim $x
    }
}
foreach net {V1 Y V2 VOUT} {
    if {$net ne "V1"} {
        lassign [span upper $net] c d
        foreach count {1 2} {
            set x [nearest $c $d]
            join $net $x
            claim $x
        }
    }
    join $net $beyond
    if {$net eq "V1"} {
        tower $beyond
    }
    set beyond [expr {$beyond + 1.6}]
}

# V1 rises to metal5 wherever its upper track is free
lassign [span upper V1] a b
foreach x $free {
    if {$x > $a && $x < $b} {
        tower $x
        claim $x
    }
}

# The other shared nets join once, near the middle of their two spans
foreach net {VBP VBN D11 D2} {
    lassign [span lower $net] a b
    lassign [span upper $net] c d
    set x [nearest [expr {min($a, $c)}] [expr {max($b, $d)}]]
    join $net $x
    claim $x
}

# CAPACITORS
# Cy, C2 and the two Cm2 plates sit in the pocket right of the lower row,
# under their tracks, and the two Cm1 plates stack beyond the rows at the
# end of the VOUT and FB tracks, with the gap between them for their
# switches. The V1 plates take V1 from metal5, and a bottom plate on VSS
# reaches down to the VSS strap on metal3. Other metal3 keeps 1.34 um from a
# plate (capm.11).
set pocket [expr {[lindex $lowerspans end 1] + 4.0}]
set stackx [expr {$beyond + 6.0}]
set upperplate [expr {([track upper VOUT] + [track upper FB]) / 2.0 - 13.8}]
set place {}
foreach capacitor $capacitors {
    lassign $capacitor name w topnet bottomnet
    set height [expr {$w + 0.4}]
    switch -- $name {
        XCM1A {
            set x $stackx
            set y $upperplate
        }
        XCM1B {
            set x $stackx
            set y 1.1
        }
        default {
            set x $pocket
            set y 1.4
            set pocket [expr {$pocket + $w + 1.86 + 6.0}]
        }
    }
    device cap_mim_m3_1 [list w $w l $w] $x $y
    dict set place $name [list $x $y [expr {$x + $w + 1.86}] [expr {$y + $height}]]
}
set capsright [expr {$stackx + 27.2 + 1.86}]

proc plate {name} {
    return [dict get $::place $name]
}

# Top plates of Cy and C2 rise on metal4 to their lower tracks, and their
# bottom plates reach down to the VSS strap
foreach {name net} {XCY Y XC2 V2} {
    lassign [plate $name] x1 y1 x2 y2
    set y [track lower $net]
    foreach kind {via2 via3} {
        cuts $kind [expr {$x1 + 0.9}] [expr {$y - 0.6}] [expr {$x1 + 2.1}] [expr {$y + 0.6}]
    }
    rect m4 [expr {$x1 + 0.7}] [expr {$y1 + 1.0}] [expr {$x1 + 2.3}] [expr {$y + 0.8}]
    reach lower $net [expr {$x1 + 1.5}]
    rect m3 $x1 -0.4 $x2 [expr {$y1 + 0.2}]
}

# The bottom plate of the first Cm2 plate rises on metal3 to the X track,
# and the second joins it along their lower edges
lassign [plate XCM2A] x1 y1 x2 y2
set y [track lower X]
cuts via2 [expr {$x1 + 0.9}] [expr {$y - 0.6}] [expr {$x1 + 2.1}] [expr {$y + 0.6}]
rect m3 [expr {$x1 + 0.7}] [expr {$y2 - 0.2}] [expr {$x1 + 2.3}] [expr {$y + 0.8}]
reach lower X [expr {$x1 + 1.5}]
rect m3 [expr {$x2 - 0.5}] $y1 [expr {[lindex [plate XCM2B] 0] + 0.5}] [expr {$y1 + 2.0}]

# X, Y and V2 also run on metal3 over their lower tracks from the devices to
# the pocket, broken wherever another net's join crosses
foreach net {X Y V2} {
    lassign [span lower $net] a b
    set y [track lower $net]
    set cuts {}
    set ties [list $b]
    foreach {other x} $joins {
        if {$other ne $net && [track lower $other] < $y && [track upper $other] > $y} {
            lappend cuts $x
        } elseif {$other eq $net} {
            lappend ties $x
        }
    }
    foreach entry $stubs {
        if {[lindex $entry 0] eq $net && [lindex $entry 3] eq "m4"} {
            lappend ties [lindex $entry 1]
        }
    }
    lappend cuts [expr {$b + 1.0}]
    foreach x [lsort -real $cuts] {
        set end [expr {min($b, $x - 0.9)}]
        foreach tie $ties {
            if {$tie >= $a && $tie <= $end} {
                rect m3 $a [expr {$y - 0.8}] $end [expr {$y + 0.8}]
                break
            }
        }
        set a [expr {max($a, $x + 0.9)}]
    }
}

# PLATE SWITCHES
# The Cm1 switches stand in the gap between the Cm1 plates, the Cm2 switches
# on the second Cm2 plate. Each bar meets metal5 over its own plate.
set gapbottom [expr {$upperplate - 8.5}]
lassign [plate_switches $gapswitches [expr {$stackx + 1.6}] $gapbottom] gapright gapupper gaplower gapwire
lassign [plate XCM2B] x1 y1 x2 y2
set pocketleft [expr {$x1 - 1.0}]
set pocketbottom [expr {$y2 - 0.3}]
lassign [plate_switches $pocketswitches $pocketleft $pocketbottom] pocketright pocketupper pocketlower pocketwire

# The Cm1 bottom plates join on metal3 down their left side, where VOUT
# arrives. The VOUT and VFB pins meet beside the end of the FB track, so the
# feedback is taken at the Cm1 plate. FB and VFB rise from there to their
# tracks over the upper plate, and VIN runs as far as FB.
set x1 $stackx
set y [track upper VOUT]
set fby [track upper FB]
cuts via2 [expr {$x1 - 1.8}] [expr {$y - 0.6}] [expr {$x1 - 0.6}] [expr {$y + 0.6}]
rect m3 [expr {$x1 - 1.9}] 14.9 [expr {$x1 + 0.3}] [expr {$fby + 0.4}]
reach upper VOUT [expr {$x1 - 1.2}]
set fbx [expr {$x1 - 4.0}]
set vfbx [expr {$x1 - 2.9}]
reach upper FB $fbx
reach upper VIN $fbx
rect m2 [expr {$vfbx - 0.2}] [expr {$fby - 0.2}] [expr {$x1 - 2.1}] [expr {$fby + 0.2}]

# V1 on metal5, from its upper track over the upper Cm1 plate down to the
# gap switches' upper bar, and down narrow straps to Cm2 and to the pocket
# switches to keep it off Y and V2. The switched plates take their own
# metal5 up to the lower bars.
set y [track upper V1]
foreach name {XCM1A XCM1B XCM2A XCM2B} {
    if {[dict exists $place $name]} {
        lassign [plate $name] x1 y1 x2 y2
        cuts via4 [expr {$x1 + 1.5}] [expr {$y1 + 1.5}] [expr {$x2 - 2.9}] [expr {$y2 - 1.5}]
    }
}
rect m5 $stackx [expr {$gapupper - 0.8}] $capsright [expr {$upperplate + 27.6}]
rect m5 $stackx 1.1 $capsright [expr {$gaplower + 0.8}]
rect m5 [expr {[lindex [span upper V1] 0] - 1.0}] [expr {$y - 1.0}] [expr {$stackx + 1.0}] [expr {$y + 1.0}]
lassign [plate XCM2A] x1 y1 x2 y2
rect m5 [expr {$x1 + 1.0}] [expr {$y1 + 1.0}] [expr {$x2 - 2.4}] [expr {$y2 - 1.0}]
rect m5 [expr {$x1 + 1.0}] [expr {$y1 + 1.0}] [expr {$x1 + 3.0}] $y
set middle [expr {($pocketleft + $pocketright) / 2.0}]
rect m5 [expr {$middle - 1.0}] $pocketupper [expr {$middle + 1.0}] $y
lassign [plate XCM2B] x1 y1 x2 y2
rect m5 [expr {$x1 + 1.0}] [expr {$y1 + 1.0}] [expr {$x2 - 2.4}] [expr {$pocketlower + 0.8}]

# FEEDBACK BLOCK
# Its channel stacks down from the RANGE decode, whose rings share the upper
# row's outer edge and supply strap.
set eastleft [expr {$capsright + 6.0}]
set abovediffusion [expr {$upperouter - 1.0 - [tallest $above]}]
set aboveinner [expr {$abovediffusion - 1.8}]
set y [expr {$aboveinner - 0.6}]
set previous 0
set eastys {}
foreach entry [lreverse $easttracks] {
    set width [lindex $entry 2]
    set y [expr {$y - ($previous + $width) / 2.0 - 0.4}]
    set eastys [linsert $eastys 0 $y]
    set previous $width
}
set belowinner [expr {$y - $previous / 2.0 - 3.4}]
foreach entry $easttracks y $eastys {
    lappend tracks $entry
    lappend trackys $y
    lappend low 1e9
    lappend high -1e9
}
dict set row below [dict create toward 1 stub m4 diffusion [expr {$belowinner - 1.8 - [tallest $below]}] \
    inner $belowinner outer 0 left $eastleft]
dict set row above [dict create toward -1 stub m3 diffusion $abovediffusion inner $aboveinner \
    outer $upperouter left $eastleft]
set first [llength $stubs]
set belowspans [draw_row below $below]
set abovespans [draw_row above $above]

# The tap capacitor right of the divider, its top plate (TAP) rising on
# metal4 and its bottom plate (VFB) on metal3
set x1 [expr {[lindex $belowspans end 1] + 1.5}]
set y1 [expr {$belowinner - $tapcap - 0.4}]
device cap_mim_m3_1 [list w $tapcap l $tapcap] $x1 $y1
set tapright [expr {$x1 + $tapcap + 1.86}]
set y [track below TAP]
foreach kind {via2 via3} {
    cuts $kind [expr {$x1 + 0.9}] [expr {$y - 0.16}] [expr {$x1 + 2.1}] [expr {$y + 0.16}]
}
rect m4 [expr {$x1 + 0.7}] [expr {$y1 + 1.0}] [expr {$x1 + 2.3}] [expr {$y + 0.3}]
reach below TAP [expr {$x1 + 1.5}]
set y [track below VFB]
cuts via2 [expr {$x1 + 4.4}] [expr {$y - 0.14}] [expr {$x1 + 5.6}] [expr {$y + 0.14}]
rect m3 [expr {$x1 + 4.2}] [expr {$belowinner - 0.2}] [expr {$x1 + 5.8}] [expr {$y + 0.3}]
reach below VFB [expr {$x1 + 5.0}]
land_stubs [lrange $stubs $first end]

# FB and VFB join their tracks at the top of the channel left of the block,
# and these run on over the upper Cm1 plate to the risers beside the pins
join FB [expr {$capsright + 3.0}] below above
join VFB [expr {$capsright + 4.6}] below above
foreach net {FB VFB} x [list $fbx $vfbx] {
    rect m3 [expr {$x - 0.2}] [expr {$fby - 0.2}] [expr {$x + 0.2}] [expr {[track above $net] + 0.2}]
    stack $x $fby m2 m3
    stack $x [track above $net] m2 m3
    reach above $net $x
}

# NARROW and WIDE join their two tracks on metal3 columns left of the block,
# which go on down to the wires over the gap switches. Those run left past
# the Cm1 plates and down to the wires over the pocket switches.
foreach net {NARROW WIDE} k {0 1} {
    set x [expr {$capsright + 0.8 + 0.8 * $k}]
    set corridor [expr {$fbx - 0.35 + 0.8 * $k}]
    set gapy [expr {$gapwire + 0.8 * $k}]
    set pockety [expr {$pocketwire + 0.8 * $k}]
    rect m3 [expr {$x - 0.2}] [expr {$gapy - 0.2}] [expr {$x + 0.2}] [expr {[track above $net] + 0.2}]
    foreach y [list $gapy [track below $net] [track above $net]] {
        stack $x $y m2 m3
    }
    reach below $net $x
    reach above $net $x
    rect m2 [expr {$corridor - 0.2}] [expr {$gapy - 0.2}] [expr {$x + 0.2}] [expr {$gapy + 0.2}]
    rect m3 [expr {$corridor - 0.2}] [expr {$pockety - 0.2}] [expr {$corridor + 0.2}] [expr {$gapy + 0.2}]
    stack $corridor $gapy m2 m3
    stack $corridor $pockety m2 m3
    rect m2 [expr {$pocketleft + 1.0}] [expr {$pockety - 0.2}] [expr {$corridor + 0.2}] [expr {$pockety + 0.2}]
}

# The switch rings reach VSS on metal1, the gap's through the block's first
# ring and the pocket's down a metal4 column to the VSS strap
rect m1 [expr {$gapright - 0.5}] [expr {$gapbottom - 0.17}] [expr {$eastleft + 0.3}] [expr {$gapbottom + 0.17}]
cuts mcon [expr {$eastleft - 0.085}] [expr {$gapbottom - 0.3}] [expr {$eastleft + 0.085}] [expr {$gapbottom + 0.3}]
set x [expr {$fbx + 1.15}]
rect m1 [expr {$pocketright - 0.5}] [expr {$pocketbottom - 0.17}] [expr {$x + 0.2}] [expr {$pocketbottom + 0.17}]
stack $x $pocketbottom m1 m4
rect m4 [expr {$x - 0.3}] -1.0 [expr {$x + 0.3}] $pocketbottom

# DEEP N-WELL TAP
# The generator draws the tap ring in local interconnect only. It gets
# contacts and metal1 all round, and a metal4 strap up to the VDD strap.
if {[llength $follower]} {
    lassign $follower x1 y1 x2 y2
    foreach {a b c d} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2 $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        if {$a == $c} {
            cuts mcon [expr {$a - 0.085}] [expr {$b + 0.5}] [expr {$a + 0.085}] [expr {$d - 0.5}]
        } else {
            cuts mcon [expr {$a + 0.5}] [expr {$b - 0.085}] [expr {$c - 0.5}] [expr {$b + 0.085}]
        }
        rect m1 [expr {$a - 0.17}] [expr {$b - 0.17}] [expr {$c + 0.17}] [expr {$d + 0.17}]
    }
    foreach kind {via1 via2 via3} {
        cuts $kind [expr {$vddx - 0.5}] [expr {$y2 - 0.5}] [expr {$vddx + 0.5}] [expr {$y2 + 0.5}]
    }
    rect m4 [expr {$vddx - 0.5}] [expr {$y2 - 0.5}] [expr {$vddx + 0.5}] [expr {$upperouter + 3.0}]
}

# SUPPLY STRAPS
# Every ring has a metal1 rail on its outer side with via arrays up to
# metal4, and the main strap runs on metal2 to metal4 along the row. The
# output devices' rail stops at metal2 and meets the main strap's metal3
# only through the via array under the supply pin.
proc strap {spans inner outside west east} {
    set pin {}
    set y1 [expr {min($inner, $outside)}]
    set y2 [expr {max($inner, $outside)}]
    set c1 [expr {$inner < $outside ? $inner + 0.5 : $outside + 0.5}]
    set c2 [expr {$inner < $outside ? $outside - 0.4 : $inner - 0.5}]
    set last $west
    foreach span $spans {
        lassign $span left right role
        if {$role eq "follower"} {
            continue
        }
        rect m1 $left $y1 $right $y2
        if {$role eq "output"} {
            cuts via1 [expr {$left + 0.3}] $c1 [expr {$right - 0.3}] $c2
            cuts via2 [expr {$left + 0.3}] $c1 [expr {$left + 2.3}] $c2
            set pin [list [expr {$left + 0.3}] $c1 [expr {$left + 2.3}] $c2]
            set east [expr {max($east, $left + 2.5)}]
        } else {
            foreach kind {via1 via2 via3} {
                cuts $kind [expr {$left + 0.3}] $c1 [expr {$right - 0.3}] $c2
            }
            set last $right
        }
    }
    rect m2 $west [expr {$c1 - 0.1}] $last [expr {$c2 + 0.1}]
    foreach layer {m3 m4} {
        rect $layer $west [expr {$c1 - 0.1}] $east [expr {$c2 + 0.1}]
    }
    return $pin
}
set eastcolumn [expr {max($tapright, [lindex $abovespans end 1]) + 1.5}]
set vddpin [strap $upperspans [expr {$upperouter - 0.115}] [expr {$upperouter + 4.0}] -5.0 [lindex $abovespans 0 1]]
set vsspin [strap $lowerspans 0.115 -4.0 -7.2 [expr {$eastcolumn + 0.5}]]

# The feedback block's rings have rails of their own, those of the decode's
# n-channel ring on top beside the VDD strap, so that ring reaches the VSS
# strap down a metal4 column at the block's right edge.
foreach span $abovespans east [list [lindex $abovespans 0 1] [expr {$eastcolumn + 0.5}]] {
    strap [list $span] [expr {$upperouter - 0.115}] [expr {$upperouter + 4.0}] [lindex $span 0] $east
}
strap $belowspans 0.115 -4.0 $eastleft [expr {$eastcolumn + 0.5}]
rect m4 [expr {$eastcolumn - 0.5}] -3.6 [expr {$eastcolumn + 0.5}] [expr {$upperouter + 3.6}]

# SHIELDS
# VSS shields are tied to a metal4 column from the VSS strap at x = -2,
# with a second one at x = -6.8 beside the fold nodes' joins. VDD shields
# are tied at x = -4 to one from the VDD strap.
set vssys {}
set vddys {}
set i 0
foreach entry $tracks y $trackys {
    set net [lindex $entry 1]
    if {$net in {VSS VDD}} {
        set reachright [expr {[::tcl::mathfunc::max {*}[lrange $high [expr {$i - 1}] [expr {min($i + 1, $maintracks - 1)}]]] + 0.6}]
        set tie [expr {$net eq "VSS" ? -2.0 : -4.0}]
        lset low $i [expr {$net eq "VSS" ? -7.1 : -4.3}]
        lset high $i $reachright
        stack $tie $y m2 m4
        lappend [string tolower $net]ys $y
    }
    incr i
}
foreach x {-2.0 -6.8} {
    rect m4 [expr {$x - 0.3}] -3.5 [expr {$x + 0.3}] [::tcl::mathfunc::max {*}$vssys]
}
rect m4 -4.3 [::tcl::mathfunc::min {*}$vddys] -3.7 [expr {$upperouter + 3.5}]

# TRACKS
foreach entry $tracks y $trackys x1 $low x2 $high {
    set half [expr {[lindex $entry 2] / 2.0}]
    rect m2 [expr {$x1 - 0.3}] [expr {$y - $half}] [expr {$x2 + 0.3}] [expr {$y + $half}]
}

# One n-well over the whole upper row, and one over the decode's
# p-channel ring
rect nwell [expr {[lindex $upperspans 0 0] - 0.5}] [expr {$upperinner - 0.5}] \
    [expr {[lindex $upperspans end 1] + 0.5}] [expr {$upperouter + 0.5}]
rect nwell [expr {[lindex $abovespans 0 0] - 0.5}] [expr {$aboveinner - 0.5}] \
    [expr {[lindex $abovespans 0 1] + 0.5}] [expr {$upperouter + 0.5}]

# LABELS
# Ports first, in the order of the subcircuit, then the probed inner nets.
# VOUT is labelled on the Cm1 plates' bar and VFB right beside it.
proc label_at {net layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
}
set number 0
foreach net {VIN VFB VOUT VREFL RANGE IBIAS VDD VSS V1 V2 X Y A1 A2 D2 TAIL VBP VBN D11 FB TAP} {
    switch -- $net {
        VOUT {
            label_at VOUT metal3 [expr {$stackx - 1.7}] [expr {$fby - 0.2}] [expr {$stackx - 1.3}] [expr {$fby + 0.2}]
        }
        VFB {
            label_at VFB metal2 [expr {$stackx - 2.3}] [expr {$fby - 0.2}] [expr {$stackx - 2.1}] [expr {$fby + 0.2}]
        }
        VDD - VSS {
            lassign [set [string tolower $net]pin] x1 y1 x2 y2
            label_at $net metal3 $x1 $y1 $x2 $y2
        }
        default {
            foreach half {upper lower below above} {
                if {[index $half $net] >= 0} {
                    break
                }
            }
            set x [lindex $high [index $half $net]]
            set y [track $half $net]
            label_at $net metal2 $x [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    if {$net in {VIN VFB VOUT VREFL RANGE IBIAS VDD VSS}} {
        port make [incr number]
    }
}

select top cell
gds write build/layout/buffer.gds
quit -noprompt
