load ARG0[1:strlen(ARG0) - strlen("noise.gp")] . "plot.gp"

if (ARGC < 2) {
    exit error "usage: gnuplot -c noise.gp PNG RUN..."
}
png = ARG1
count = ARGC - 1
array runs[count]
do for [i = 1:count] { runs[i] = ARGV[i + 1] }

# OUTPUT DENSITY
# The legend gives the noise from 1 kHz to 100 MHz that the bench printed,
# and the axis spans whole decades of density.
array labels[count]
lowest = 1e30
highest = 0
do for [i = 1:count] {
    data = runs[i] . "/noise.txt"
    eval rows(data, 2, 20)
    stats data using ($2 * 1e9) nooutput
    if (STATS_min <= 0) {
        exit error sprintf("%s: a density is not above zero", data)
    }
    lowest = STATS_min < lowest ? STATS_min : lowest
    highest = STATS_max > highest ? STATS_max : highest
    eval figure("total_uv", runs[i] . "/run.log", "noise_uv")
    eval figure("total_lsb", runs[i] . "/run.log", "noise_lsb")
    labels[i] = sprintf("%s: %.1f uV rms, %.3f LSB", run_label(runs[i]), total_uv, total_lsb)
}

eval open_png(png)
set logscale xy
set xrange [1e3:1e8]
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set ytics ("1" 1, "2" 2, "5" 5, "10" 10, "20" 20, "50" 50, "100" 100, "200" 200, "500" 500, \
    "1000" 1e3, "2000" 2e3, "5000" 5e3, "10000" 1e4)
# gnuplot drops a listed tick that falls exactly on the lower end of a log
# axis, so the range is widened by 0.1 %.
set yrange [0.999 * 10 ** floor(log10(lowest)):1.001 * 10 ** ceil(log10(highest))]
set ylabel "Output noise density (nV/√Hz)"
set key bottom left
plot for [i = 1:count] runs[i] . "/noise.txt" using 1:($2 * 1e9) with lines linetype i title labels[i]
