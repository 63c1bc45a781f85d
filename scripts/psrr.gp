load ARG0[1:strlen(ARG0) - strlen("psrr.gp")] . "plot.gp"

if (ARGC != 2) {
    exit error "usage: gnuplot -c psrr.gp PNG RUN"
}
png = ARG1
run = ARG2
data = run . "/psrr.txt"
eval rows(data, 2, 20)
eval figure("at_1mhz", run . "/run.log", "psrr_1mhz_db")
eval figure("at_10mhz", run . "/run.log", "psrr_10mhz_db")

eval open_png(png)
set logscale x
set xrange [1e2:1e9]
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set yrange [0:80]
set ytics 10
set ylabel "Supply rejection, VDD to VOUT (dB)"
set key bottom left
plot data using 1:2 with lines linetype 1 \
    title sprintf("%s: %.1f dB at 1 MHz, %.1f dB at 10 MHz", run_label(run), at_1mhz, at_10mhz)
