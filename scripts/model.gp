load ARG0[1:strlen(ARG0) - strlen("model.gp")] . "plot.gp"

if (ARGC < 2) {
    exit error "usage: gnuplot -c model.gp PNG RUN..."
}
png = ARG1
count = ARGC - 1
array runs[count]
do for [i = 1:count] { runs[i] = ARGV[i + 1] }

# ERROR FROM THE FINAL VALUE, BOTH EDGES
# Each run holds the transistors' steps (step.txt) and the fitted model's
# (model_step.txt). The legends give the settling times that the model
# bench printed.
array files[2 * count]
array finals_up[2 * count]
array finals_down[2 * count]
array labels_up[2 * count]
array labels_down[2 * count]
do for [i = 1:count] {
    do for [view = 1:2] {
        index = 2 * (i - 1) + view
        name = view == 1 ? "transistors" : "model"
        files[index] = runs[i] . (view == 1 ? "/step.txt" : "/model_step.txt")
        eval rows(files[index], 2, 20)
        eval last_before("final", files[index], step_down)
        finals_up[index] = final
        eval last_before("final", files[index], step_end)
        finals_down[index] = final
        log = runs[i] . "/command.log"
        eval figure("up", log, "up_ns_" . name)
        eval figure("down", log, "down_ns_" . name)
        labels_up[index] = sprintf("%s %s: %.1f ns", run_label(runs[i]), name, up)
        labels_down[index] = sprintf("%s %s: %.1f ns", run_label(runs[i]), name, down)
    }
}

# Transistors solid, model dashed, in the run's colour
dash(k) = k % 2 ? 1 : 2

eval open_png(png)
set multiplot layout 1, 2
set xrange [0:80]
set yrange [-8:8]
set xtics 20
set ytics 2
set tmargin 1
set bmargin 3.5
set object 1 rectangle from graph 0, first -1 to graph 1, first 1 behind \
    fillcolor rgb "#e3eedd" fillstyle solid noborder

set lmargin 10
set rmargin 1
set xlabel "Time from the rising step (ns)"
set ylabel "Error from the final value (LSB)"
set key top right
plot for [k = 1:2 * count] files[k] \
    using (($1 - step_up) * 1e9):($1 <= step_down ? ($2 - finals_up[k]) / lsb : NaN) \
    with lines linetype (k + 1) / 2 dashtype dash(k) title labels_up[k]

set lmargin 6
set rmargin 3
set xlabel "Time from the falling step (ns)"
unset ylabel
set key bottom right
plot for [k = 1:2 * count] files[k] \
    using (($1 - step_down) * 1e9):($1 <= step_end ? ($2 - finals_down[k]) / lsb : NaN) \
    with lines linetype (k + 1) / 2 dashtype dash(k) title labels_down[k]
unset multiplot
