load ARG0[1:strlen(ARG0) - strlen("loop.gp")] . "plot.gp"

if (ARGC < 2) {
    exit error "usage: gnuplot -c loop.gp PNG RUN..."
}
png = ARG1
count = ARGC - 1
array runs[count]
do for [i = 1:count] { runs[i] = ARGV[i + 1] }

# UNITY-GAIN CROSSINGS
# Found as the loop bench finds them, between adjacent points of loop.txt,
# with the frequency interpolated on a log scale and the phase linearly.
most = 8                 # crossings marked a run
array crossings[count]
array cross_frequency[count * most]
array cross_phase[count * most]
array labels[count]
do for [i = 1:count] {
    data = runs[i] . "/loop.txt"
    eval rows(data, 3, 20)
    base = (i - 1) * most
    found = 0
    gain_last = NaN
    stats data using ( \
        (gain_last == gain_last && (gain_last >= 0) != ($2 >= 0)) ? ( \
            found = found + 1, \
            share = gain_last / (gain_last - $2), \
            found <= most ? ( \
                cross_frequency[base + found] = frequency_last * ($1 / frequency_last) ** share, \
                cross_phase[base + found] = phase_last + share * ($3 - phase_last)) : 0) : 0, \
        gain_last = $2, frequency_last = $1, phase_last = $3) nooutput
    if (found == 0 || found > most) {
        exit error sprintf("%s: %d unity-gain crossings, 1 to %d expected", data, found, most)
    }
    crossings[i] = found
    eval figure("ugf", runs[i] . "/run.log", "ugf_mhz")
    eval figure("margin", runs[i] . "/run.log", "pm_deg")
    labels[i] = sprintf("%s: %.1f MHz, %.1f deg", run_label(runs[i]), ugf, margin)
}

eval open_png(png)
set multiplot layout 2, 1
set lmargin 11
set rmargin 3
set logscale x
set xrange [1e3:1e9]
set key bottom left

# GAIN
# A dot marks each 0 dB crossing.
set tmargin 1
set bmargin 1.5
set format x ""
set ylabel "Loop gain (dB)"
set yrange [-80:100]
set ytics 20
do for [i = 1:count] {
    do for [j = 1:crossings[i]] {
        set label (i - 1) * most + j at cross_frequency[(i - 1) * most + j], 0 "" \
            point pointtype 7 pointsize 1.2 linecolor i front
    }
}
plot 0 with lines linestyle 10 notitle, \
    for [i = 1:count] runs[i] . "/loop.txt" using 1:2 with lines linetype i title labels[i]

# PHASE
# An arrow from -180 deg to the phase at each crossing gives its margin,
# written below the arrow's foot, one line lower for each crossing.
unset label
unset key
set tmargin 0.5
set bmargin 3.5
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set ylabel "Loop phase (deg)"
set yrange [-360:0]
set ytics 90
set style textbox opaque noborder margins 0.5, 0.2
line = 0
do for [i = 1:count] {
    do for [j = 1:crossings[i]] {
        index = (i - 1) * most + j
        set arrow index from cross_frequency[index], -180 to cross_frequency[index], cross_phase[index] \
            heads size screen 0.008, 30 linecolor i linewidth 1.5 front
        set label index at cross_frequency[index], -202 - 34 * line right \
            sprintf("PM %.1f deg", 180 + cross_phase[index]) textcolor lt i boxed front
        line = line + 1
    }
}
plot -180 with lines linestyle 10 notitle, \
    for [i = 1:count] runs[i] . "/loop.txt" using 1:3 with lines linetype i notitle
unset multiplot
