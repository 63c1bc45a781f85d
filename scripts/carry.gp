load ARG0[1:strlen(ARG0) - strlen("carry.gp")] . "plot.gp"

if (ARGC < 2) {
    exit error "usage: gnuplot -c carry.gp PNG RUN..."
}
png = ARG1
count = ARGC - 1
array runs[count]
do for [i = 1:count] { runs[i] = ARGV[i + 1] }

# OUTPUT FROM THE LOWER CODE'S LEVEL
# Each run is drawn from its own settled level before the up step, so
# corners with different offsets share one axis. The dashed lines are the
# settled levels that the glitch measurement takes.
array lower[count]
array upper[count]
array labels[count]
do for [i = 1:count] {
    data = runs[i] . "/carry.txt"
    eval rows(data, 2, 20)
    eval last_before("level", data, carry_up)
    lower[i] = level
    eval last_before("level", data, carry_down)
    upper[i] = level
    eval figure("glitch", runs[i] . "/post.log", "glitch_lsb")
    labels[i] = sprintf("%s: %.2f LSB", run_label(runs[i]), glitch)
}

eval open_png(png)
set multiplot layout 1, 2
set xrange [-10:90]
set yrange [-1:1.5]
set xtics 20
set ytics 0.5
set format y "%.1f"
set key top right
set tmargin 1
set bmargin 3.5

set lmargin 10
set rmargin 1
set xlabel "Time from the step 127 to 128 (ns)"
set ylabel "VOUT from the code 127 level (LSB)"
plot for [i = 1:count] (upper[i] - lower[i]) / lsb with lines linestyle 10 linecolor i notitle, \
    0 with lines linestyle 10 notitle, \
    for [i = 1:count] runs[i] . "/carry.txt" using (($1 - carry_up) * 1e9):(($2 - lower[i]) / lsb) \
        with lines linetype i title labels[i]

set lmargin 6
set rmargin 3
set xlabel "Time from the step 128 to 127 (ns)"
unset ylabel
unset key
plot for [i = 1:count] (upper[i] - lower[i]) / lsb with lines linestyle 10 linecolor i notitle, \
    0 with lines linestyle 10 notitle, \
    for [i = 1:count] runs[i] . "/carry.txt" using (($1 - carry_down) * 1e9):(($2 - lower[i]) / lsb) \
        with lines linetype i notitle
unset multiplot
