# No 'set encoding utf8': pngcairo takes the UTF-8 labels as they are, and
# that line makes gnuplot warn under the C locale that CI runs in.

lsb = 1.5625e-3          # (0.5 V - 0.1 V) / 256, twice that at RANGE = 1
step_up = 100e-9         # full-scale steps of the model bench
step_down = 1.1e-6
step_end = 2.1e-6
settle_up = 100e-9       # full-scale steps of the settle bench
settle_down = 600e-9
settle_end = 1.1e-6
carry_up = 100e-9        # code 127 to 128 and back in the carry bench
carry_down = 350e-9
carry_end = 600e-9

# STYLE
set linetype 1 linecolor rgb "#1f4e9c" linewidth 2
set linetype 2 linecolor rgb "#c0392b" linewidth 2
set linetype 3 linecolor rgb "#2e8b57" linewidth 2
set linetype 4 linecolor rgb "#d68910" linewidth 2
set linetype 5 linecolor rgb "#7d3c98" linewidth 2
set linetype cycle 5
set style line 10 linecolor rgb "#555555" linewidth 1 dashtype (6, 4)
set style line 11 linecolor rgb "#d4d4d4" linewidth 1 dashtype solid
set grid xtics ytics linestyle 11
set border 3 linecolor rgb "#333333"
set key box linecolor rgb "#999999" opaque Left reverse samplen 2.5 spacing 1.2
set tics nomirror out scale 0.6

# DATA FILES
# Every line must hold exactly the given count of finite numbers, with the
# first column rising. gnuplot would skip a garbled line and only warns of a
# missing file, so both are counted here and the plot stops on either.
finite(k) = valid(k) && abs(column(k)) < 1e300
numbers(n) = sum [k=1:n] (finite(k) ? 1 : 0)
row_ok(n) = numbers(n) == n && !valid(n + 1)
rows(file, columns, minimum) = \
    "undefine STATS_*; rows = 0; bad = 0; x_last = -1e300; " . \
    sprintf("stats '%s' using ((row_ok(%d) && $1 > x_last) ? (rows = rows + 1, x_last = $1) : (bad = bad + 1)) nooutput; ", \
        file, columns) . \
    sprintf("if (!exists('STATS_records')) { exit error '%s: missing or empty' }; ", file) . \
    sprintf("if (bad > 0) { exit error sprintf('%s: %%d lines are not %d rising numbers', bad) }; ", file, columns) . \
    sprintf("if (rows < %d) { exit error sprintf('%s: %%d rows, at least %d needed', rows) }", minimum, file, minimum)

# Last value of the second column at or before a time
last_before(variable, file, time) = \
    sprintf("%s = NaN; stats '%s' using (($1 <= %.6e) ? (%s = $2) : 0) nooutput", variable, file, time, variable)

# Figure that a bench or its measurement printed as "name = number"
figure(variable, log, name) = \
    sprintf("undefine %s; stats '%s' using ((strcol(1) eq '%s' && strcol(2) eq '=' && valid(3)) ? (%s = $3) : 0) nooutput; ", \
        variable, log, name, variable) . \
    sprintf("if (!exists('%s')) { exit error '%s prints no %s' }", variable, log, name)

# RUN LABELS
# A run folder such as ff_hot_carry_7.0_cload_30p_vdd_1.62 reads
# "ff_hot, 30 pF, 1.62 V".
last_slash(text, index) = index < 1 ? 0 : (text[index:index] eq "/" ? index : last_slash(text, index - 1))
folder(run) = run[last_slash(run, strlen(run)) + 1:]
earlier(a, b) = a == 0 ? b : (b == 0 ? a : (a < b ? a : b))
first_key(name) = earlier(earlier(earlier(earlier(strstrt(name, "_cload_"), strstrt(name, "_carry_")), \
    earlier(strstrt(name, "_code_"), strstrt(name, "_vdd_"))), strstrt(name, "_rref_")), strstrt(name, "_range_"))
corner(name) = first_key(name) ? name[1:first_key(name) - 1] : name
after(name, key) = strstrt(name, "_" . key . "_") ? name[strstrt(name, "_" . key . "_") + strlen(key) + 2:] : ""
field(name, key) = strstrt(after(name, key), "_") ? after(name, key)[1:strstrt(after(name, key), "_") - 1] : after(name, key)
load_text(name) = field(name, "cload") eq "" ? "" : ", " . field(name, "cload")[1:strlen(field(name, "cload")) - 1] . " pF"
code_text(name) = field(name, "code") eq "" ? "" : sprintf(", code %g", field(name, "code") + 0)
supply_text(name) = field(name, "vdd") eq "" ? "" : ", " . field(name, "vdd") . " V"
wide(name) = field(name, "range") ne "" && field(name, "range") + 0 == 1
range_text(name) = field(name, "range") eq "" ? "" : sprintf(", RANGE = %d", wide(name))
run_label(run) = corner(folder(run)) . load_text(folder(run)) . code_text(folder(run)) . supply_text(folder(run)) \
    . range_text(folder(run))
run_lsb(run) = wide(folder(run)) ? 2 * lsb : lsb

# OUTPUT
# Opened only after the data is read, so a plot that stops leaves no PNG.
open_png(png) = sprintf("set terminal pngcairo size 800,500 font 'DejaVu Sans,11' noenhanced; set output '%s'", png)
