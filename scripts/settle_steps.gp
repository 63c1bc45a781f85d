load ARG0[1:strlen(ARG0) - strlen("settle_steps.gp")] . "plot.gp"

if (ARGC != 2) {
    exit error "usage: gnuplot -c settle_steps.gp PNG RUN"
}
png = ARG1
run = ARG2
data = run . "/settle.txt"
eval rows(data, 2, 20)
eval figure("up", run . "/post.log", "up_ns")
eval figure("down", run . "/post.log", "down_ns")

eval open_png(png)
set xlabel "Time (ns)"
set ylabel "VOUT (V)"
set xrange [0:settle_end * 1e9]
set yrange [0.05:(wide(folder(run)) ? 0.95 : 0.55)]
set xtics 250
set ytics 0.1
set format y "%.1f"
if (wide(folder(run))) { set key center right } else { set key top right }
plot data using ($1 * 1e9):2 with lines linetype 1 \
    title sprintf("%s: settles in %.1f ns rising, %.1f ns falling", run_label(run), up, down)
