package require Tcl 8.6

proc usage {} {
    puts stderr "usage: plot.tcl DATA PNG XLABEL YLABEL XSCALE YSCALE \[XMIN XMAX\]"
    exit 2
}

if {[llength $argv] ni {6 8}} {
    usage
}
lassign $argv data png xlabel ylabel xscale yscale xmin xmax

# READ
set points {}
set channel [open $data]
while {[gets $channel line] >= 0} {
    if {[string trim $line] eq ""} {
        continue
    }
    lassign $line x y
    if {![string is double -strict $x] || ![string is double -strict $y]} {
        close $channel
        puts stderr "plot.tcl: $data: not a number pair: $line"
        exit 1
    }
    lappend points [expr {double($x) * $xscale}] [expr {double($y) * $yscale}]
}
close $channel
if {[llength $points] < 4} {
    puts stderr "plot.tcl: $data: fewer than two points"
    exit 1
}

# RANGE
set xs {}
set ys {}
foreach {x y} $points {
    if {$xmin ne "" && ($x < $xmin || $x > $xmax)} {
        continue
    }
    lappend xs $x
    lappend ys $y
}
if {$xmin eq ""} {
    set xmin [tcl::mathfunc::min {*}$xs]
    set xmax [tcl::mathfunc::max {*}$xs]
}
set ymin [tcl::mathfunc::min {*}$ys]
set ymax [tcl::mathfunc::max {*}$ys]
set span [expr {$ymax - $ymin}]
if {$span <= 0} {
    set span [expr {abs($ymax) > 0 ? abs($ymax) : 1.0}]
}
set ymin [expr {$ymin - 0.05 * $span}]
set ymax [expr {$ymax + 0.05 * $span}]

# Tick step of 1, 2 or 5 times a power of ten, about five ticks
proc tick_step {low high} {
    set raw [expr {($high - $low) / 5.0}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        if {$factor * $decade >= $raw} {
            return [expr {$factor * $decade}]
        }
    }
}

# FRAME
set width 640
set height 360
set left 95
set right 20
set top 20
set bottom 60
set plot_width [expr {$width - $left - $right}]
set plot_height [expr {$height - $top - $bottom}]

proc px {x} {
    global left plot_width xmin xmax
    return [format %.1f [expr {$left + ($x - $xmin) / ($xmax - $xmin) * $plot_width}]]
}
proc py {y} {
    global top plot_height ymin ymax
    return [format %.1f [expr {$top + ($ymax - $y) / ($ymax - $ymin) * $plot_height}]]
}

set command [list magick -size ${width}x${height} xc:white -font DejaVu-Sans -pointsize 13]

# GRID AND TICKS
set step [tick_step $xmin $xmax]
for {set x [expr {ceil($xmin / $step) * $step}]} {$x <= $xmax + 1e-9 * $step} {set x [expr {$x + $step}]} {
    set column [px $x]
    lappend command -stroke "#dddddd" -strokewidth 1 -draw "line $column,$top $column,[expr {$top + $plot_height}]"
    lappend command -stroke none -fill black -annotate +[expr {$column - 12}]+[expr {$top + $plot_height + 18}] [format %g $x]
}
set step [tick_step $ymin $ymax]
for {set y [expr {ceil($ymin / $step) * $step}]} {$y <= $ymax} {set y [expr {$y + $step}]} {
    set row [py $y]
    lappend command -stroke "#dddddd" -strokewidth 1 -draw "line $left,$row [expr {$left + $plot_width}],$row"
    lappend command -stroke none -fill black -annotate +[expr {$left - 50}]+[expr {$row + 4}] [format %g $y]
}
lappend command -stroke black -fill none -draw "rectangle $left,$top [expr {$left + $plot_width}],[expr {$top + $plot_height}]"

# CURVE
set polyline {}
foreach x $xs y $ys {
    lappend polyline "[px $x],[py $y]"
}
lappend command -stroke "#1f4e9c" -strokewidth 2 -fill none -draw "polyline [join $polyline { }]"

# LABELS
lappend command -stroke none -fill black \
    -annotate +[expr {$left + $plot_width / 2 - 40}]+[expr {$height - 15}] $xlabel \
    -annotate 270x270+22+[expr {$top + $plot_height / 2 + 40}] $ylabel
lappend command -depth 8 $png

exec {*}$command
