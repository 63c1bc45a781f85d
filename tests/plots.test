package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# The run folders are assembled outside the project and removed at the end.
close [file tempfile scratch plots]
file delete $scratch
file mkdir $scratch

# Run folder named as signoff names it, from case files given as
# {name in the folder} {case file} pairs
proc run_folder {name files} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach {target case} $files {
        file copy -force [file join $::here cases $case] [file join $folder $target]
    }
    return $folder
}

# Exit status and output of one plot script
proc draw {script args} {
    set status [catch {
        exec -ignorestderr gnuplot -c [file join $::root scripts $script] {*}$args 2>@1
    } output options]
    if {$status} {
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

# Width and height of a PNG, from its header
proc png_size {path} {
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    if {[string range $header 0 7] ne "\x89PNG\r\n\x1a\n"} {
        return "not a PNG"
    }
    binary scan [string range $header 16 23] II width height
    return [list $width $height]
}

set settle_files {settle.txt plot_settle.txt post.log plot_settle_figures.txt}
set loop_files {loop.txt plot_loop.txt run.log plot_loop_figures.txt}

# DRAWN PLOTS
test plot-settle-edge {the rising settling plot is drawn from a settle run} -body {
    set run [run_folder tt_cload_20p $settle_files]
    set png [file join $scratch settle_rise.png]
    lassign [draw settle_edge.gp $png up $run] status output
    list $status $output [png_size $png]
} -result {0 {} {800 500}}

test plot-loop {the loop plot is drawn from a loop run, with its crossing} -body {
    set run [run_folder tt_cload_20p_code_128.0 $loop_files]
    set png [file join $scratch loop_gain.png]
    lassign [draw loop.gp $png $run] status output
    list $status $output [png_size $png]
} -result {0 {} {800 500}}

# RUN LABELS AND THE LSB OF THE RANGE
proc label_and_lsb {run} {
    set script [file join $::root scripts plot.gp]
    exec -ignorestderr gnuplot -e "load '$script'; print run_label('$run') . sprintf('|%g', run_lsb('$run'))" 2>@1
}

test plot-label-range {a run folder's RANGE sets its label and its LSB, and a folder without one is RANGE = 0} -body {
    list [label_and_lsb spec/settle/tt_cload_30p_range_1.0] \
        [label_and_lsb spec/settle/ss_hot_cload_10p_range_0.0] \
        [label_and_lsb spec/settle/ss_hot_cload_10p]
} -result {{tt, 30 pF, RANGE = 1|0.003125} {ss_hot, 10 pF, RANGE = 0|0.0015625} {ss_hot, 10 pF|0.0015625}}

# BROKEN RUNS
test plot-missing-data {a run without its data file stops the plot and writes no PNG} -body {
    set run [run_folder tt_cload_10p {post.log plot_settle_figures.txt}]
    set png [file join $scratch missing.png]
    lassign [draw settle_edge.gp $png up $run] status output
    list $status [string match "*settle.txt: missing or empty*" $output] [file exists $png]
} -result {1 1 0}

test plot-cut-short {a loop file whose last line is cut short stops the plot} -body {
    set run [run_folder ss_hot_cload_30p_code_128.0 {loop.txt plot_loop_cut_short.txt run.log plot_loop_figures.txt}]
    lassign [draw loop.gp [file join $scratch cut_short.png] $run] status output
    list $status [string match "*loop.txt: 1 lines are not 3 rising numbers*" $output]
} -result {1 1}

test plot-missing-figure {a run whose log lacks the printed figure stops the plot} -body {
    set run [run_folder ff_cold_cload_30p {settle.txt plot_settle.txt post.log plot_loop_figures.txt}]
    lassign [draw settle_edge.gp [file join $scratch no_figure.png] down $run] status output
    list $status [string match "*post.log prints no down_ns*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
