load ARG0[1:strlen(ARG0) - strlen("settle_edge.gp")] . "plot.gp"

if (ARGC < 3 || (ARG2 ne "up" && ARG2 ne "down")) {
    exit error "usage: gnuplot -c settle_edge.gp PNG up|down RUN..."
}
png = ARG1
t_step = ARG2 eq "up" ? settle_up : settle_down
t_end = ARG2 eq "up" ? settle_down : settle_end
count = ARGC - 2
array runs[count]
do for [i = 1:count] { runs[i] = ARGV[i + 2] }

# ERROR FROM THE FINAL VALUE
# The final value is the last sample before the window ends, as in the
# settling measurement, and the legend gives that measurement's time.
array finals[count]
array lsbs[count]
array labels[count]
do for [i = 1:count] {
    data = runs[i] . "/settle.txt"
    eval rows(data, 2, 20)
    eval last_before("final", data, t_end)
    finals[i] = final
    lsbs[i] = run_lsb(runs[i])
    eval figure("settled", runs[i] . "/post.log", ARG2 . "_ns")
    labels[i] = sprintf("%s: %.1f ns", run_label(runs[i]), settled)
}

eval open_png(png)
set xlabel sprintf("Time from the %s step (ns)", ARG2 eq "up" ? "rising" : "falling")
set ylabel "Error from the final value (LSB of the range)"
set xrange [0:150]
set yrange [-8:8]
set xtics 25
set ytics 2
set key bottom right
set object 1 rectangle from graph 0, first -1 to graph 1, first 1 behind \
    fillcolor rgb "#e3eedd" fillstyle solid noborder
plot for [i = 1:count] runs[i] . "/settle.txt" \
    using (($1 - t_step) * 1e9):($1 <= t_end ? ($2 - finals[i]) / lsbs[i] : NaN) \
    with lines linetype i title labels[i]
