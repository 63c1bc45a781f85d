package require Tcl 8.6

namespace eval plot {
    variable palette {"#1f4e9c" "#c0392b" "#2e8b57" "#d68910" "#7d3c98"}
    variable width 800
    variable height 500
}

# AXES

# Tick step of 1, 2 or 5 times a power of ten, about five ticks
proc plot::tick_step {low high} {
    set raw [expr {($high - $low) / 5.0}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        if {$factor * $decade >= $raw} {
            return [expr {$factor * $decade}]
        }
    }
}

# Decade labels of a log axis
proc plot::engineering {value} {
    foreach {scale suffix} {1e9 G 1e6 M 1e3 k 1 ""} {
        if {$value >= $scale} {
            return [format %g%s [expr {$value / $scale}] $suffix]
        }
    }
    return [format %g $value]
}

# Least and greatest y of the points inside the x range, widened by 5 %
proc plot::y_range {panel} {
    lassign [dict get $panel xrange] xmin xmax
    set ys {}
    foreach curve [dict get $panel curves] {
        foreach {x y} [dict get $curve points] {
            if {$x >= $xmin && $x <= $xmax} {
                lappend ys $y
            }
        }
    }
    if {[llength $ys] < 2} {
        error "fewer than two points inside the x range $xmin to $xmax"
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set span [expr {$high - $low}]
    if {$span <= 0} {
        set span [expr {abs($high) > 0 ? abs($high) : 1.0}]
    }
    return [list [expr {$low - 0.05 * $span}] [expr {$high + 0.05 * $span}]]
}

# Pixel position inside a panel, from its top left corner
proc plot::column {frame x} {
    dict with frame {
        if {$xlog} {
            set share [expr {log($x / $xmin) / log($xmax / $xmin)}]
        } else {
            set share [expr {($x - $xmin) / ($xmax - $xmin)}]
        }
        return [expr {$share * $w}]
    }
}

proc plot::row {frame y} {
    dict with frame {
        return [expr {($ymax - $y) / ($ymax - $ymin) * $h}]
    }
}

# Points closer than 0.7 pixel to the last one kept are dropped, which keeps
# the polyline short enough for one command-line argument.
proc plot::polyline {frame points} {
    set line {}
    set last_column {}
    set count [llength $points]
    set index 0
    foreach {x y} $points {
        incr index 2
        if {$x < [dict get $frame xmin] || $x > [dict get $frame xmax]} {
            continue
        }
        set column [column $frame $x]
        set row [row $frame $y]
        if {$last_column ne {} && $index < $count
                && abs($column - $last_column) + abs($row - $last_row) < 0.7} {
            continue
        }
        lappend line [format %.1f,%.1f $column $row]
        set last_column $column
        set last_row $row
    }
    return $line
}

# PANEL

# A panel is a dict with xlabel, ylabel and curves, and optionally xrange,
# yrange, xstep, ystep, xlog, bands, levels and legend (ne, nw, se or sw).
# A curve has points (x y x y ...) and optionally label and color. A band is
# {low high color} in y, and a level is {y color}, drawn dashed.
proc plot::panel {frame panel} {
    variable palette

    dict with frame {}
    set command {}

    # GRID AND TICKS
    if {$xlog} {
        set ticks {}
        for {set decade [expr {floor(log10($xmin))}]} {10.0 ** $decade <= $xmax * 1.0001} {set decade [expr {$decade + 1}]} {
            if {10.0 ** $decade >= $xmin * 0.9999} {
                lappend ticks [expr {10.0 ** $decade}]
            }
        }
    } else {
        set step [expr {[dict exists $panel xstep] ? [dict get $panel xstep] : [tick_step $xmin $xmax]}]
        set ticks {}
        for {set x [expr {ceil($xmin / $step) * $step}]} {$x <= $xmax + 1e-9 * $step} {set x [expr {$x + $step}]} {
            lappend ticks [expr {abs($x) < 1e-9 * $step ? 0.0 : $x}]
        }
    }
    foreach x $ticks {
        set column [expr {$x0 + round([column $frame $x])}]
        set text [expr {$xlog ? [engineering $x] : [format %g $x]}]
        lappend command -stroke "#dddddd" -strokewidth 1 -draw "line $column,$y0 $column,[expr {$y0 + $h}]"
        lappend command -stroke none -fill black \
            -annotate +[expr {round($column - 3.8 * [string length $text])}]+[expr {$y0 + $h + 18}] $text
    }
    set step [expr {[dict exists $panel ystep] ? [dict get $panel ystep] : [tick_step $ymin $ymax]}]
    for {set y [expr {ceil($ymin / $step) * $step}]} {$y <= $ymax + 1e-9 * $step} {set y [expr {$y + $step}]} {
        set y [expr {abs($y) < 1e-9 * $step ? 0.0 : $y}]
        set row [expr {$y0 + round([row $frame $y])}]
        set text [format %g $y]
        lappend command -stroke "#dddddd" -strokewidth 1 -draw "line $x0,$row [expr {$x0 + $w}],$row"
        lappend command -stroke none -fill black \
            -annotate +[expr {round($x0 - 8 - 7.5 * [string length $text])}]+[expr {round($row + 5)}] $text
    }

    # CURVES
    # Bands and curves are drawn on a layer of the panel's size, which clips
    # them to the frame.
    set layer [list ( -size ${w}x${h} xc:none]
    if {[dict exists $panel bands]} {
        foreach band [dict get $panel bands] {
            lassign $band low high color
            set top [expr {max([row $frame $high], -1.0)}]
            set bottom [expr {min([row $frame $low], $h + 1.0)}]
            lappend layer -stroke none -fill $color -draw [format "rectangle 0,%.1f %d,%.1f" $top $w $bottom]
        }
    }
    if {[dict exists $panel levels]} {
        foreach level [dict get $panel levels] {
            lassign $level y color
            set row [format %.1f [row $frame $y]]
            lappend layer -fill none -stroke $color -strokewidth 1 \
                -draw "stroke-dasharray 6 4 line 0,$row $w,$row"
        }
    }
    set labels {}
    set index 0
    foreach curve [dict get $panel curves] {
        set color [lindex $palette [expr {$index % [llength $palette]}]]
        if {[dict exists $curve color]} {
            set color [dict get $curve color]
        }
        set line [polyline $frame [dict get $curve points]]
        if {[llength $line] < 2} {
            error "curve [expr {$index + 1}] has fewer than two points in the frame"
        }
        lappend layer -fill none -stroke $color -strokewidth 2 -draw "polyline [join $line { }]"
        if {[dict exists $curve label]} {
            lappend labels [list [dict get $curve label] $color]
        }
        incr index
    }
    lappend layer )
    lappend command {*}$layer -geometry +${x0}+${y0} -composite
    lappend command -stroke black -strokewidth 1 -fill none \
        -draw "rectangle $x0,$y0 [expr {$x0 + $w}],[expr {$y0 + $h}]"

    # LEGEND
    if {[llength $labels] > 0} {
        set corner ne
        if {[dict exists $panel legend]} {
            set corner [dict get $panel legend]
        }
        set longest 0
        foreach entry $labels {
            set longest [expr {max($longest, [string length [lindex $entry 0]])}]
        }
        set box_width [expr {round(40 + 7.2 * $longest)}]
        set box_height [expr {10 + 19 * [llength $labels]}]
        set left [expr {[string index $corner 1] eq "w" ? $x0 + 10 : $x0 + $w - 10 - $box_width}]
        set top [expr {[string index $corner 0] eq "n" ? $y0 + 10 : $y0 + $h - 10 - $box_height}]
        lappend command -stroke "#999999" -strokewidth 1 -fill white \
            -draw "rectangle $left,$top [expr {$left + $box_width}],[expr {$top + $box_height}]"
        set row [expr {$top + 15}]
        foreach entry $labels {
            lassign $entry text color
            lappend command -fill none -stroke $color -strokewidth 2 \
                -draw "line [expr {$left + 6}],$row [expr {$left + 30}],$row"
            lappend command -stroke none -fill black -annotate +[expr {$left + 36}]+[expr {$row + 5}] $text
            incr row 19
        }
    }

    # LABELS
    set xlabel [dict get $panel xlabel]
    set ylabel [dict get $panel ylabel]
    lappend command -stroke none -fill black
    if {$xlabel ne ""} {
        lappend command -annotate +[expr {round($x0 + $w / 2 - 3.7 * [string length $xlabel])}]+[expr {$y0 + $h + 42}] $xlabel
    }
    if {$ylabel ne ""} {
        lappend command -annotate 270x270+[expr {$x0 - 62}]+[expr {round($y0 + $h / 2 + 3.7 * [string length $ylabel])}] $ylabel
    }
    return $command
}

# CHART

# Panels are stacked in rows, or placed side by side with layout columns.
proc plot::chart {png panels {layout rows}} {
    variable width
    variable height

    set left 80
    set right 20
    set top 20
    set bottom 55
    set count [llength $panels]
    if {$layout eq "rows"} {
        set gap [expr {[dict get [lindex $panels 0] xlabel] eq "" ? 30 : 60}]
        set w [expr {$width - $left - $right}]
        set h [expr {($height - $top - $bottom - ($count - 1) * $gap) / $count}]
    } else {
        set gap 85
        set w [expr {($width - $left - $right - ($count - 1) * $gap) / $count}]
        set h [expr {$height - $top - $bottom}]
    }

    set command [list magick -size ${width}x${height} xc:white -font DejaVu-Sans -pointsize 13]
    set index 0
    foreach panel $panels {
        set xlog [expr {[dict exists $panel xlog] && [dict get $panel xlog]}]
        if {![dict exists $panel xrange]} {
            set xs {}
            foreach curve [dict get $panel curves] {
                foreach {x y} [dict get $curve points] {
                    lappend xs $x
                }
            }
            dict set panel xrange [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        if {![dict exists $panel yrange]} {
            dict set panel yrange [y_range $panel]
        }
        lassign [dict get $panel xrange] xmin xmax
        lassign [dict get $panel yrange] ymin ymax
        if {!($xmax > $xmin) || !($ymax > $ymin) || ($xlog && $xmin <= 0)} {
            error "empty or reversed range: x $xmin to $xmax, y $ymin to $ymax"
        }
        if {$layout eq "rows"} {
            set x0 $left
            set y0 [expr {$top + $index * ($h + $gap)}]
        } else {
            set x0 [expr {$left + $index * ($w + $gap)}]
            set y0 $top
        }
        set frame [dict create x0 $x0 y0 $y0 w $w h $h xlog $xlog \
            xmin [expr {double($xmin)}] xmax [expr {double($xmax)}] \
            ymin [expr {double($ymin)}] ymax [expr {double($ymax)}]]
        lappend command {*}[panel $frame $panel]
        incr index
    }
    lappend command -depth 8 -strip $png
    exec {*}$command
}

# DATA

# Rows of exactly COUNT decimal numbers, so nan, inf and any other line are errors
proc plot::read_columns {data count} {
    set rows {}
    set channel [open $data]
    set lineno 0
    while {[gets $channel line] >= 0} {
        incr lineno
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set good [expr {[llength $fields] == $count}]
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                set good 0
            }
        }
        if {!$good} {
            close $channel
            error "$data: line $lineno: expected $count numbers: $line"
        }
        lappend rows $fields
    }
    close $channel
    if {[llength $rows] < 2} {
        error "$data: fewer than two points"
    }
    return $rows
}

# Two numbers a line, scaled
proc plot::read_xy {data xscale yscale} {
    set points {}
    foreach row [read_columns $data 2] {
        lassign $row x y
        lappend points [expr {double($x) * $xscale}] [expr {double($y) * $yscale}]
    }
    return $points
}

# Figure that a bench printed in its log
proc plot::printed {run name} {
    set channel [open [file join $run run.log]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "$run: run.log prints no $name"
    }
    return $value
}

# Legend text of a run folder such as ff_hot_cload_30p_vdd_1.62
proc plot::run_label {folder} {
    set name [file tail $folder]
    regexp {^(.+?)(_(cload|carry|code|vdd|rref)_|$)} $name -> corner
    set label $corner
    if {[regexp {_cload_([0-9.]+)p(_|$)} $name -> load]} {
        append label ", $load pF"
    }
    if {[regexp {_vdd_([0-9.]+)(_|$)} $name -> vdd]} {
        append label ", $vdd V"
    }
    return $label
}

# Error from the final value in LSB against ns after a step, with the
# settling time to 1 LSB, from the measurement procedures (meas/measure.tcl,
# which the caller sources)
proc plot::approach {pairs t_step t_end} {
    set window [measure::window $pairs $t_step $t_end]
    set final [lindex $window end 1]
    set points {}
    foreach pair $window {
        lassign $pair t v
        lappend points [expr {($t - $t_step) * 1e9}] [expr {($v - $final) / $measure::lsb}]
    }
    return [list $points [measure::settling $pairs $t_step $t_end]]
}

# COMMAND LINE
# One curve from a file of number pairs

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] ni {6 8}} {
        puts stderr "usage: plot.tcl DATA PNG XLABEL YLABEL XSCALE YSCALE \[XMIN XMAX\]"
        exit 2
    }
    lassign $argv data png xlabel ylabel xscale yscale xmin xmax
    if {[catch {
        set panel [dict create xlabel $xlabel ylabel $ylabel \
            curves [list [dict create points [plot::read_xy $data $xscale $yscale]]]]
        if {$xmin ne ""} {
            dict set panel xrange [list $xmin $xmax]
        }
        plot::chart $png [list $panel]
    } message]} {
        puts stderr "plot.tcl: $message"
        exit 1
    }
}
