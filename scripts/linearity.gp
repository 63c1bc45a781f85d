load ARG0[1:strlen(ARG0) - strlen("linearity.gp")] . "plot.gp"

if (ARGC != 2) {
    exit error "usage: gnuplot -c linearity.gp PNG RUN"
}
png = ARG1
run = ARG2
data = run . "/linearity.txt"
eval rows(data, 2, 256)
eval figure("inl", run . "/post.log", "inl_lsb")
eval figure("dnl", run . "/post.log", "dnl_lsb")

# ENDPOINT LINE
# INL and DNL both use its step, as the linearity measurement does.
stats data using 2 nooutput
if (STATS_records != 256) {
    exit error sprintf("%s: %d codes, 256 expected", data, STATS_records)
}
first = NaN
stats data using ($0 == 0 ? (first = $2) : 0) nooutput
eval last_before("last", data, 255)
step = (last - first) / 255
if (!(step > 0)) {
    exit error sprintf("%s: output at code 255 (%g V) is not above code 0 (%g V)", data, last, first)
}

eval open_png(png)
set multiplot layout 2, 1
set lmargin 11
set rmargin 3
set xrange [0:255]
set xtics 32
set format y "%.2f"
set key top right

set tmargin 1
set bmargin 1.5
unset xlabel
set format x ""
set ylabel "INL (LSB)"
plot data using 1:(($2 - (first + $1 * step)) / step) with steps linetype 1 \
    title sprintf("worst %.3f LSB", inl)

set tmargin 0.5
set bmargin 3.5
set xlabel "Code"
set format x "%g"
set ylabel "DNL (LSB)"
set key bottom right
below = NaN
plot data using 1:(rise = ($2 - below) / step - 1, below = $2, $0 == 0 ? NaN : rise) \
    with impulses linetype 2 linewidth 1.5 title sprintf("worst %.3f LSB", dnl)
unset multiplot
